v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 x rppd 2 um x 3.6 um, about 500 ohm each: 8 kohm and 100 uA at 0.8 V, worst tap 2.2 kohm Thevenin at ss_hot} 120 -120 0 0 0.3 0.3 {}
T {2 um width keeps segment mismatch well under 0.05 LSB of INL} 120 -80 0 0 0.3 0.3 {}
T {end dummies tied to avss match the edge segments in layout} 120 -40 0 0 0.3 0.3 {}
T {0.5 pF cap_cmim on each tap takes the charge of the multiplexer gates, so the ladder moves by millivolts, not tenths of a volt} 600 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=t1}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=t2}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=t3}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=t4}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=t5}
C {devices/iopin.sym} -300 10 0 0 {name=p8 lab=t6}
C {devices/iopin.sym} -300 40 0 0 {name=p9 lab=t7}
C {devices/iopin.sym} -300 70 0 0 {name=p10 lab=t8}
C {devices/iopin.sym} -300 100 0 0 {name=p11 lab=t9}
C {devices/iopin.sym} -300 130 0 0 {name=p12 lab=t10}
C {devices/iopin.sym} -300 160 0 0 {name=p13 lab=t11}
C {devices/iopin.sym} -300 190 0 0 {name=p14 lab=t12}
C {devices/iopin.sym} -300 220 0 0 {name=p15 lab=t13}
C {devices/iopin.sym} -300 250 0 0 {name=p16 lab=t14}
C {devices/iopin.sym} -300 280 0 0 {name=p17 lab=t15}
C {devices/iopin.sym} -300 310 0 0 {name=p18 lab=avss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R16 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R15 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R14 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R13 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R12 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R11 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R10 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R9 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R8 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R7 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R5 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R4 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R3 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l16 lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l15 lab=t15}
C {devices/lab_pin.sym} 0 90 0 0 {name=l14 lab=t14}
C {devices/lab_pin.sym} 0 150 0 0 {name=l13 lab=t13}
C {devices/lab_pin.sym} 0 210 0 0 {name=l12 lab=t12}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 lab=t11}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=t10}
C {devices/lab_pin.sym} 0 390 0 0 {name=l9 lab=t9}
C {devices/lab_pin.sym} 0 450 0 0 {name=l8 lab=t8}
C {devices/lab_pin.sym} 0 510 0 0 {name=l7 lab=t7}
C {devices/lab_pin.sym} 0 570 0 0 {name=l6 lab=t6}
C {devices/lab_pin.sym} 0 630 0 0 {name=l5 lab=t5}
C {devices/lab_pin.sym} 0 690 0 0 {name=l4 lab=t4}
C {devices/lab_pin.sym} 0 750 0 0 {name=l3 lab=t3}
C {devices/lab_pin.sym} 0 810 0 0 {name=l2 lab=t2}
C {devices/lab_pin.sym} 0 870 0 0 {name=l1 lab=t1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l0 lab=vrefn}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RD1 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l20 lab=avss}
C {devices/lab_pin.sym} 200 30 0 0 {name=l21 lab=avss}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RD2 w=2e-6 l=3.6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l22 lab=avss}
C {devices/lab_pin.sym} 200 930 0 0 {name=l23 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=lc1a lab=t1}
C {devices/lab_pin.sym} 500 930 0 0 {name=lc1b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 600 840 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 810 0 0 {name=lc2a lab=t2}
C {devices/lab_pin.sym} 600 870 0 0 {name=lc2b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 700 780 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 0 {name=lc3a lab=t3}
C {devices/lab_pin.sym} 700 810 0 0 {name=lc3b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=C4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=lc4a lab=t4}
C {devices/lab_pin.sym} 800 750 0 0 {name=lc4b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=C5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 0 {name=lc5a lab=t5}
C {devices/lab_pin.sym} 900 690 0 0 {name=lc5b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=lc6a lab=t6}
C {devices/lab_pin.sym} 1000 630 0 0 {name=lc6b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1100 540 0 0 {name=C7 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 510 0 0 {name=lc7a lab=t7}
C {devices/lab_pin.sym} 1100 570 0 0 {name=lc7b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=C8 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=lc8a lab=t8}
C {devices/lab_pin.sym} 1200 510 0 0 {name=lc8b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1300 420 0 0 {name=C9 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 390 0 0 {name=lc9a lab=t9}
C {devices/lab_pin.sym} 1300 450 0 0 {name=lc9b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1400 360 0 0 {name=C10 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 330 0 0 {name=lc10a lab=t10}
C {devices/lab_pin.sym} 1400 390 0 0 {name=lc10b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C11 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=lc11a lab=t11}
C {devices/lab_pin.sym} 1500 330 0 0 {name=lc11b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=C12 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 210 0 0 {name=lc12a lab=t12}
C {devices/lab_pin.sym} 1600 270 0 0 {name=lc12b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1700 180 0 0 {name=C13 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 150 0 0 {name=lc13a lab=t13}
C {devices/lab_pin.sym} 1700 210 0 0 {name=lc13b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=C14 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 0 0 {name=lc14a lab=t14}
C {devices/lab_pin.sym} 1800 150 0 0 {name=lc14b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1900 60 0 0 {name=C15 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 0 {name=lc15a lab=t15}
C {devices/lab_pin.sym} 1900 90 0 0 {name=lc15b lab=avss}
