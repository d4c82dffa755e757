v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel ladder} -400 -420 0 0 0.5 0.5 {}
T {16 x rppd 4 um x 4 um, one square and about 277 ohm each: 4.4 kohm and 180 uA at 0.8 V,
worst tap about 1.2 kohm Thevenin at ss_hot, so three fine inputs closing at once settle in the fine window} 200 -300 0 0 0.3 0.3 {}
T {4 um width keeps segment mismatch well under 0.05 LSB of INL} 200 -220 0 0 0.3 0.3 {}
T {No tap capacitors: a tap capacitor not much larger than the fine input spreads the connect charge
along the ladder, which then recovers by diffusion over several nanoseconds.} 200 -180 0 0 0.3 0.3 {}
T {end dummies tied to avss match the edge segments in layout} 120 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -60 3 0 {name=p1 lab=vrefp sim_pinnumber=1}
C {devices/iopin.sym} 0 1560 1 0 {name=p2 lab=vrefn sim_pinnumber=2}
C {devices/iopin.sym} 120 1450 0 0 {name=p3 lab=t1 sim_pinnumber=3}
C {devices/iopin.sym} 120 1350 0 0 {name=p4 lab=t2 sim_pinnumber=4}
C {devices/iopin.sym} 120 1250 0 0 {name=p5 lab=t3 sim_pinnumber=5}
C {devices/iopin.sym} 120 1150 0 0 {name=p6 lab=t4 sim_pinnumber=6}
C {devices/iopin.sym} 120 1050 0 0 {name=p7 lab=t5 sim_pinnumber=7}
C {devices/iopin.sym} 120 950 0 0 {name=p8 lab=t6 sim_pinnumber=8}
C {devices/iopin.sym} 120 850 0 0 {name=p9 lab=t7 sim_pinnumber=9}
C {devices/iopin.sym} 120 750 0 0 {name=p10 lab=t8 sim_pinnumber=10}
C {devices/iopin.sym} 120 650 0 0 {name=p11 lab=t9 sim_pinnumber=11}
C {devices/iopin.sym} 120 550 0 0 {name=p12 lab=t10 sim_pinnumber=12}
C {devices/iopin.sym} 120 450 0 0 {name=p13 lab=t11 sim_pinnumber=13}
C {devices/iopin.sym} 120 350 0 0 {name=p14 lab=t12 sim_pinnumber=14}
C {devices/iopin.sym} 120 250 0 0 {name=p15 lab=t13 sim_pinnumber=15}
C {devices/iopin.sym} 120 150 0 0 {name=p16 lab=t14 sim_pinnumber=16}
C {devices/iopin.sym} 120 50 0 0 {name=p17 lab=t15 sim_pinnumber=17}
C {devices/iopin.sym} -200 -200 2 0 {name=p18 lab=avss sim_pinnumber=18}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R16 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R15 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R14 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R13 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R12 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R11 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R10 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R9 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R8 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R7 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R6 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R5 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R4 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R3 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R2 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R1 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
N 0 -60 0 -30 {lab=vrefp}
N 0 1530 0 1560 {lab=vrefn}
N 0 30 0 70 {lab=t15}
N 0 50 120 50 {lab=t15}
N 0 130 0 170 {lab=t14}
N 0 150 120 150 {lab=t14}
N 0 230 0 270 {lab=t13}
N 0 250 120 250 {lab=t13}
N 0 330 0 370 {lab=t12}
N 0 350 120 350 {lab=t12}
N 0 430 0 470 {lab=t11}
N 0 450 120 450 {lab=t11}
N 0 530 0 570 {lab=t10}
N 0 550 120 550 {lab=t10}
N 0 630 0 670 {lab=t9}
N 0 650 120 650 {lab=t9}
N 0 730 0 770 {lab=t8}
N 0 750 120 750 {lab=t8}
N 0 830 0 870 {lab=t7}
N 0 850 120 850 {lab=t7}
N 0 930 0 970 {lab=t6}
N 0 950 120 950 {lab=t6}
N 0 1030 0 1070 {lab=t5}
N 0 1050 120 1050 {lab=t5}
N 0 1130 0 1170 {lab=t4}
N 0 1150 120 1150 {lab=t4}
N 0 1230 0 1270 {lab=t3}
N 0 1250 120 1250 {lab=t3}
N 0 1330 0 1370 {lab=t2}
N 0 1350 120 1350 {lab=t2}
N 0 1430 0 1470 {lab=t1}
N 0 1450 120 1450 {lab=t1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RD1 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RD2 w=4e-6 l=4e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
N -200 -200 -60 -200 {lab=avss}
N -60 -260 -60 1800 {lab=avss}
N -60 -260 0 -260 {lab=avss}
N 0 -260 0 -230 {lab=avss}
N 0 -170 0 -140 {lab=avss}
N -60 -140 0 -140 {lab=avss}
N 0 1640 0 1670 {lab=avss}
N -60 1640 0 1640 {lab=avss}
N 0 1730 0 1800 {lab=avss}
N -60 1800 0 1800 {lab=avss}
