v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel comparator core} -600 -900 0 0 0.5 0.5 {}
T {coarse comparators on taps 4, 8 and 12, equalized while sampling} 560 -790 0 0 0.3 0.3 {}
T {fine comparators, equalized until connect rises} 560 370 0 0 0.3 0.3 {}
T {The StrongARM strobe pin is unused inside the latch, so it is tied to avss.} 560 1540 0 0 0.25 0.25 {}
N 0 -180 0 -240 {lab=vrefp}
N 0 180 0 240 {lab=vrefn}
N -60 0 -120 0 {lab=avss}
N 60 140 160 140 {lab=t1}
N 60 120 160 120 {lab=t2}
N 60 100 160 100 {lab=t3}
N 60 80 160 80 {lab=t4}
N 60 60 160 60 {lab=t5}
N 60 40 160 40 {lab=t6}
N 60 20 160 20 {lab=t7}
N 60 0 160 0 {lab=t8}
N 60 -20 160 -20 {lab=t9}
N 60 -40 160 -40 {lab=t10}
N 60 -60 160 -60 {lab=t11}
N 60 -80 160 -80 {lab=t12}
N 60 -100 160 -100 {lab=t13}
N 60 -120 160 -120 {lab=t14}
N 60 -140 160 -140 {lab=t15}
N -600 -500 -520 -500 {lab=vh}
N -600 -460 -520 -460 {lab=fin1}
N -600 -420 -520 -420 {lab=fin2}
N -600 -380 -520 -380 {lab=fin3}
N -600 -340 -520 -340 {lab=vbp}
N -600 -300 -520 -300 {lab=sample_a}
N -600 -260 -520 -260 {lab=sample_ab}
N -600 -220 -520 -220 {lab=connect}
N -600 -180 -520 -180 {lab=connectb}
N -600 -140 -520 -140 {lab=cstrobe_ab}
N -600 -100 -520 -100 {lab=fstrobe_ab}
N -600 20 -520 20 {lab=avdd}
N -600 60 -520 60 {lab=avss}
N 1820 -560 1900 -560 {lab=s0}
N 1820 -520 1900 -520 {lab=r0}
N 1820 -480 1900 -480 {lab=rb0}
N 1820 -440 1900 -440 {lab=s1}
N 1820 -400 1900 -400 {lab=r1}
N 1820 -360 1900 -360 {lab=rb1}
N 1820 -320 1900 -320 {lab=s2}
N 1820 -280 1900 -280 {lab=r2}
N 1820 -240 1900 -240 {lab=rb2}
N 1820 -200 1900 -200 {lab=fs0}
N 1820 -160 1900 -160 {lab=fr0}
N 1820 -120 1900 -120 {lab=frb0}
N 1820 -80 1900 -80 {lab=fs1}
N 1820 -40 1900 -40 {lab=fr1}
N 1820 0 1900 0 {lab=frb1}
N 1820 40 1900 40 {lab=fs2}
N 1820 80 1900 80 {lab=fr2}
N 1820 120 1900 120 {lab=frb2}
N 700 -600 640 -600 {lab=vh}
N 700 -580 640 -580 {lab=t4}
N 700 -560 640 -560 {lab=vbp}
N 700 -540 640 -540 {lab=sample_a}
N 700 -520 640 -520 {lab=sample_ab}
N 800 -640 800 -680 {lab=avdd}
N 800 -480 800 -440 {lab=avss}
N 1300 -640 1300 -680 {lab=avdd}
N 1300 -480 1300 -440 {lab=avss}
N 900 -580 1200 -580 {lab=prec0_p}
N 900 -540 1200 -540 {lab=prec0_n}
N 1200 -600 1140 -600 {lab=cstrobe_ab}
N 1200 -520 1140 -520 {lab=avss}
N 1400 -580 1460 -580 {lab=s0}
N 1400 -560 1460 -560 {lab=r0}
N 1400 -540 1460 -540 {lab=rb0}
N 700 -240 640 -240 {lab=vh}
N 700 -220 640 -220 {lab=t8}
N 700 -200 640 -200 {lab=vbp}
N 700 -180 640 -180 {lab=sample_a}
N 700 -160 640 -160 {lab=sample_ab}
N 800 -280 800 -320 {lab=avdd}
N 800 -120 800 -80 {lab=avss}
N 1300 -280 1300 -320 {lab=avdd}
N 1300 -120 1300 -80 {lab=avss}
N 900 -220 1200 -220 {lab=prec1_p}
N 900 -180 1200 -180 {lab=prec1_n}
N 1200 -240 1140 -240 {lab=cstrobe_ab}
N 1200 -160 1140 -160 {lab=avss}
N 1400 -220 1460 -220 {lab=s1}
N 1400 -200 1460 -200 {lab=r1}
N 1400 -180 1460 -180 {lab=rb1}
N 700 120 640 120 {lab=vh}
N 700 140 640 140 {lab=t12}
N 700 160 640 160 {lab=vbp}
N 700 180 640 180 {lab=sample_a}
N 700 200 640 200 {lab=sample_ab}
N 800 80 800 40 {lab=avdd}
N 800 240 800 280 {lab=avss}
N 1300 80 1300 40 {lab=avdd}
N 1300 240 1300 280 {lab=avss}
N 900 140 1200 140 {lab=prec2_p}
N 900 180 1200 180 {lab=prec2_n}
N 1200 120 1140 120 {lab=cstrobe_ab}
N 1200 200 1140 200 {lab=avss}
N 1400 140 1460 140 {lab=s2}
N 1400 160 1460 160 {lab=r2}
N 1400 180 1460 180 {lab=rb2}
N 700 560 640 560 {lab=vh}
N 700 580 640 580 {lab=fin1}
N 700 600 640 600 {lab=vbp}
N 700 620 640 620 {lab=connectb}
N 700 640 640 640 {lab=connect}
N 800 520 800 480 {lab=avdd}
N 800 680 800 720 {lab=avss}
N 1300 520 1300 480 {lab=avdd}
N 1300 680 1300 720 {lab=avss}
N 900 580 1200 580 {lab=pref1_p}
N 900 620 1200 620 {lab=pref1_n}
N 1200 560 1140 560 {lab=fstrobe_ab}
N 1200 640 1140 640 {lab=avss}
N 1400 580 1460 580 {lab=fs0}
N 1400 600 1460 600 {lab=fr0}
N 1400 620 1460 620 {lab=frb0}
N 700 920 640 920 {lab=vh}
N 700 940 640 940 {lab=fin2}
N 700 960 640 960 {lab=vbp}
N 700 980 640 980 {lab=connectb}
N 700 1000 640 1000 {lab=connect}
N 800 880 800 840 {lab=avdd}
N 800 1040 800 1080 {lab=avss}
N 1300 880 1300 840 {lab=avdd}
N 1300 1040 1300 1080 {lab=avss}
N 900 940 1200 940 {lab=pref2_p}
N 900 980 1200 980 {lab=pref2_n}
N 1200 920 1140 920 {lab=fstrobe_ab}
N 1200 1000 1140 1000 {lab=avss}
N 1400 940 1460 940 {lab=fs1}
N 1400 960 1460 960 {lab=fr1}
N 1400 980 1460 980 {lab=frb1}
N 700 1280 640 1280 {lab=vh}
N 700 1300 640 1300 {lab=fin3}
N 700 1320 640 1320 {lab=vbp}
N 700 1340 640 1340 {lab=connectb}
N 700 1360 640 1360 {lab=connect}
N 800 1240 800 1200 {lab=avdd}
N 800 1400 800 1440 {lab=avss}
N 1300 1240 1300 1200 {lab=avdd}
N 1300 1400 1300 1440 {lab=avss}
N 900 1300 1200 1300 {lab=pref3_p}
N 900 1340 1200 1340 {lab=pref3_n}
N 1200 1280 1140 1280 {lab=fstrobe_ab}
N 1200 1360 1140 1360 {lab=avss}
N 1400 1300 1460 1300 {lab=fs2}
N 1400 1320 1460 1320 {lab=fr2}
N 1400 1340 1460 1340 {lab=frb2}
C {zebsel_ladder.sym} 0 0 0 0 {name=xladder}
C {devices/iopin.sym} 0 -240 3 0 {name=p2 lab=vrefp sim_pinnumber=2}
C {devices/iopin.sym} 0 240 1 0 {name=p3 lab=vrefn sim_pinnumber=3}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 lab=avss}
C {devices/iopin.sym} 160 140 0 0 {name=p4 lab=t1 sim_pinnumber=4}
C {devices/iopin.sym} 160 120 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {devices/iopin.sym} 160 100 0 0 {name=p6 lab=t3 sim_pinnumber=6}
C {devices/iopin.sym} 160 80 0 0 {name=p7 lab=t4 sim_pinnumber=7}
C {devices/iopin.sym} 160 60 0 0 {name=p8 lab=t5 sim_pinnumber=8}
C {devices/iopin.sym} 160 40 0 0 {name=p9 lab=t6 sim_pinnumber=9}
C {devices/iopin.sym} 160 20 0 0 {name=p10 lab=t7 sim_pinnumber=10}
C {devices/iopin.sym} 160 0 0 0 {name=p11 lab=t8 sim_pinnumber=11}
C {devices/iopin.sym} 160 -20 0 0 {name=p12 lab=t9 sim_pinnumber=12}
C {devices/iopin.sym} 160 -40 0 0 {name=p13 lab=t10 sim_pinnumber=13}
C {devices/iopin.sym} 160 -60 0 0 {name=p14 lab=t11 sim_pinnumber=14}
C {devices/iopin.sym} 160 -80 0 0 {name=p15 lab=t12 sim_pinnumber=15}
C {devices/iopin.sym} 160 -100 0 0 {name=p16 lab=t13 sim_pinnumber=16}
C {devices/iopin.sym} 160 -120 0 0 {name=p17 lab=t14 sim_pinnumber=17}
C {devices/iopin.sym} 160 -140 0 0 {name=p18 lab=t15 sim_pinnumber=18}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=vh sim_pinnumber=1}
C {devices/lab_pin.sym} -520 -500 0 1 {name=l2 lab=vh}
C {devices/ipin.sym} -600 -460 0 0 {name=p19 lab=fin1 sim_pinnumber=19}
C {devices/lab_pin.sym} -520 -460 0 1 {name=l3 lab=fin1}
C {devices/ipin.sym} -600 -420 0 0 {name=p20 lab=fin2 sim_pinnumber=20}
C {devices/lab_pin.sym} -520 -420 0 1 {name=l4 lab=fin2}
C {devices/ipin.sym} -600 -380 0 0 {name=p21 lab=fin3 sim_pinnumber=21}
C {devices/lab_pin.sym} -520 -380 0 1 {name=l5 lab=fin3}
C {devices/ipin.sym} -600 -340 0 0 {name=p22 lab=vbp sim_pinnumber=22}
C {devices/lab_pin.sym} -520 -340 0 1 {name=l6 lab=vbp}
C {devices/ipin.sym} -600 -300 0 0 {name=p23 lab=sample_a sim_pinnumber=23}
C {devices/lab_pin.sym} -520 -300 0 1 {name=l7 lab=sample_a}
C {devices/ipin.sym} -600 -260 0 0 {name=p24 lab=sample_ab sim_pinnumber=24}
C {devices/lab_pin.sym} -520 -260 0 1 {name=l8 lab=sample_ab}
C {devices/ipin.sym} -600 -220 0 0 {name=p25 lab=connect sim_pinnumber=25}
C {devices/lab_pin.sym} -520 -220 0 1 {name=l9 lab=connect}
C {devices/ipin.sym} -600 -180 0 0 {name=p26 lab=connectb sim_pinnumber=26}
C {devices/lab_pin.sym} -520 -180 0 1 {name=l10 lab=connectb}
C {devices/ipin.sym} -600 -140 0 0 {name=p27 lab=cstrobe_ab sim_pinnumber=27}
C {devices/lab_pin.sym} -520 -140 0 1 {name=l11 lab=cstrobe_ab}
C {devices/ipin.sym} -600 -100 0 0 {name=p28 lab=fstrobe_ab sim_pinnumber=28}
C {devices/lab_pin.sym} -520 -100 0 1 {name=l12 lab=fstrobe_ab}
C {devices/iopin.sym} -600 20 2 0 {name=p47 lab=avdd sim_pinnumber=47}
C {devices/lab_pin.sym} -520 20 0 1 {name=l13 lab=avdd}
C {devices/iopin.sym} -600 60 2 0 {name=p48 lab=avss sim_pinnumber=48}
C {devices/lab_pin.sym} -520 60 0 1 {name=l14 lab=avss}
C {devices/opin.sym} 1900 -560 0 0 {name=p29 lab=s0 sim_pinnumber=29}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l15 lab=s0}
C {devices/opin.sym} 1900 -520 0 0 {name=p30 lab=r0 sim_pinnumber=30}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l16 lab=r0}
C {devices/opin.sym} 1900 -480 0 0 {name=p31 lab=rb0 sim_pinnumber=31}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l17 lab=rb0}
C {devices/opin.sym} 1900 -440 0 0 {name=p32 lab=s1 sim_pinnumber=32}
C {devices/lab_pin.sym} 1820 -440 0 0 {name=l18 lab=s1}
C {devices/opin.sym} 1900 -400 0 0 {name=p33 lab=r1 sim_pinnumber=33}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l19 lab=r1}
C {devices/opin.sym} 1900 -360 0 0 {name=p34 lab=rb1 sim_pinnumber=34}
C {devices/lab_pin.sym} 1820 -360 0 0 {name=l20 lab=rb1}
C {devices/opin.sym} 1900 -320 0 0 {name=p35 lab=s2 sim_pinnumber=35}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l21 lab=s2}
C {devices/opin.sym} 1900 -280 0 0 {name=p36 lab=r2 sim_pinnumber=36}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l22 lab=r2}
C {devices/opin.sym} 1900 -240 0 0 {name=p37 lab=rb2 sim_pinnumber=37}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l23 lab=rb2}
C {devices/opin.sym} 1900 -200 0 0 {name=p38 lab=fs0 sim_pinnumber=38}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l24 lab=fs0}
C {devices/opin.sym} 1900 -160 0 0 {name=p39 lab=fr0 sim_pinnumber=39}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l25 lab=fr0}
C {devices/opin.sym} 1900 -120 0 0 {name=p40 lab=frb0 sim_pinnumber=40}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l26 lab=frb0}
C {devices/opin.sym} 1900 -80 0 0 {name=p41 lab=fs1 sim_pinnumber=41}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l27 lab=fs1}
C {devices/opin.sym} 1900 -40 0 0 {name=p42 lab=fr1 sim_pinnumber=42}
C {devices/lab_pin.sym} 1820 -40 0 0 {name=l28 lab=fr1}
C {devices/opin.sym} 1900 0 0 0 {name=p43 lab=frb1 sim_pinnumber=43}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l29 lab=frb1}
C {devices/opin.sym} 1900 40 0 0 {name=p44 lab=fs2 sim_pinnumber=44}
C {devices/lab_pin.sym} 1820 40 0 0 {name=l30 lab=fs2}
C {devices/opin.sym} 1900 80 0 0 {name=p45 lab=fr2 sim_pinnumber=45}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l31 lab=fr2}
C {devices/opin.sym} 1900 120 0 0 {name=p46 lab=frb2 sim_pinnumber=46}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l32 lab=frb2}
C {zebsel_preamp.sym} 800 -560 0 0 {name=xprec0}
C {zebsel_strongarm.sym} 1300 -560 0 0 {name=xarmc0}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l33 lab=vh}
C {devices/lab_pin.sym} 640 -580 0 0 {name=l34 lab=t4}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 640 -540 0 0 {name=l36 lab=sample_a}
C {devices/lab_pin.sym} 640 -520 0 0 {name=l37 lab=sample_ab}
C {devices/lab_pin.sym} 800 -680 1 0 {name=l38 lab=avdd}
C {devices/lab_pin.sym} 800 -440 3 0 {name=l39 lab=avss}
C {devices/lab_pin.sym} 1300 -680 1 0 {name=l40 lab=avdd}
C {devices/lab_pin.sym} 1300 -440 3 0 {name=l41 lab=avss}
C {devices/lab_wire.sym} 960 -580 0 0 {name=l42 lab=prec0_p}
C {devices/lab_wire.sym} 960 -540 0 0 {name=l43 lab=prec0_n}
C {devices/lab_pin.sym} 1140 -600 0 0 {name=l44 lab=cstrobe_ab}
C {devices/lab_pin.sym} 1140 -520 0 0 {name=l45 lab=avss}
C {devices/lab_pin.sym} 1460 -580 0 1 {name=l46 lab=s0}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l47 lab=r0}
C {devices/lab_pin.sym} 1460 -540 0 1 {name=l48 lab=rb0}
C {zebsel_preamp.sym} 800 -200 0 0 {name=xprec1}
C {zebsel_strongarm.sym} 1300 -200 0 0 {name=xarmc1}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l49 lab=vh}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l50 lab=t8}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l51 lab=vbp}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l52 lab=sample_a}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l53 lab=sample_ab}
C {devices/lab_pin.sym} 800 -320 1 0 {name=l54 lab=avdd}
C {devices/lab_pin.sym} 800 -80 3 0 {name=l55 lab=avss}
C {devices/lab_pin.sym} 1300 -320 1 0 {name=l56 lab=avdd}
C {devices/lab_pin.sym} 1300 -80 3 0 {name=l57 lab=avss}
C {devices/lab_wire.sym} 960 -220 0 0 {name=l58 lab=prec1_p}
C {devices/lab_wire.sym} 960 -180 0 0 {name=l59 lab=prec1_n}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=l60 lab=cstrobe_ab}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l61 lab=avss}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l62 lab=s1}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l63 lab=r1}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l64 lab=rb1}
C {zebsel_preamp.sym} 800 160 0 0 {name=xprec2}
C {zebsel_strongarm.sym} 1300 160 0 0 {name=xarmc2}
C {devices/lab_pin.sym} 640 120 0 0 {name=l65 lab=vh}
C {devices/lab_pin.sym} 640 140 0 0 {name=l66 lab=t12}
C {devices/lab_pin.sym} 640 160 0 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 640 180 0 0 {name=l68 lab=sample_a}
C {devices/lab_pin.sym} 640 200 0 0 {name=l69 lab=sample_ab}
C {devices/lab_pin.sym} 800 40 1 0 {name=l70 lab=avdd}
C {devices/lab_pin.sym} 800 280 3 0 {name=l71 lab=avss}
C {devices/lab_pin.sym} 1300 40 1 0 {name=l72 lab=avdd}
C {devices/lab_pin.sym} 1300 280 3 0 {name=l73 lab=avss}
C {devices/lab_wire.sym} 960 140 0 0 {name=l74 lab=prec2_p}
C {devices/lab_wire.sym} 960 180 0 0 {name=l75 lab=prec2_n}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l76 lab=cstrobe_ab}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l77 lab=avss}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l78 lab=s2}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l79 lab=r2}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l80 lab=rb2}
C {zebsel_preamp.sym} 800 600 0 0 {name=xpref1}
C {zebsel_strongarm.sym} 1300 600 0 0 {name=xarmf1}
C {devices/lab_pin.sym} 640 560 0 0 {name=l81 lab=vh}
C {devices/lab_pin.sym} 640 580 0 0 {name=l82 lab=fin1}
C {devices/lab_pin.sym} 640 600 0 0 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 640 620 0 0 {name=l84 lab=connectb}
C {devices/lab_pin.sym} 640 640 0 0 {name=l85 lab=connect}
C {devices/lab_pin.sym} 800 480 1 0 {name=l86 lab=avdd}
C {devices/lab_pin.sym} 800 720 3 0 {name=l87 lab=avss}
C {devices/lab_pin.sym} 1300 480 1 0 {name=l88 lab=avdd}
C {devices/lab_pin.sym} 1300 720 3 0 {name=l89 lab=avss}
C {devices/lab_wire.sym} 960 580 0 0 {name=l90 lab=pref1_p}
C {devices/lab_wire.sym} 960 620 0 0 {name=l91 lab=pref1_n}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l92 lab=fstrobe_ab}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l93 lab=avss}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l94 lab=fs0}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l95 lab=fr0}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l96 lab=frb0}
C {zebsel_preamp.sym} 800 960 0 0 {name=xpref2}
C {zebsel_strongarm.sym} 1300 960 0 0 {name=xarmf2}
C {devices/lab_pin.sym} 640 920 0 0 {name=l97 lab=vh}
C {devices/lab_pin.sym} 640 940 0 0 {name=l98 lab=fin2}
C {devices/lab_pin.sym} 640 960 0 0 {name=l99 lab=vbp}
C {devices/lab_pin.sym} 640 980 0 0 {name=l100 lab=connectb}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l101 lab=connect}
C {devices/lab_pin.sym} 800 840 1 0 {name=l102 lab=avdd}
C {devices/lab_pin.sym} 800 1080 3 0 {name=l103 lab=avss}
C {devices/lab_pin.sym} 1300 840 1 0 {name=l104 lab=avdd}
C {devices/lab_pin.sym} 1300 1080 3 0 {name=l105 lab=avss}
C {devices/lab_wire.sym} 960 940 0 0 {name=l106 lab=pref2_p}
C {devices/lab_wire.sym} 960 980 0 0 {name=l107 lab=pref2_n}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l108 lab=fstrobe_ab}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l109 lab=avss}
C {devices/lab_pin.sym} 1460 940 0 1 {name=l110 lab=fs1}
C {devices/lab_pin.sym} 1460 960 0 1 {name=l111 lab=fr1}
C {devices/lab_pin.sym} 1460 980 0 1 {name=l112 lab=frb1}
C {zebsel_preamp.sym} 800 1320 0 0 {name=xpref3}
C {zebsel_strongarm.sym} 1300 1320 0 0 {name=xarmf3}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l113 lab=vh}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l114 lab=fin3}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l115 lab=vbp}
C {devices/lab_pin.sym} 640 1340 0 0 {name=l116 lab=connectb}
C {devices/lab_pin.sym} 640 1360 0 0 {name=l117 lab=connect}
C {devices/lab_pin.sym} 800 1200 1 0 {name=l118 lab=avdd}
C {devices/lab_pin.sym} 800 1440 3 0 {name=l119 lab=avss}
C {devices/lab_pin.sym} 1300 1200 1 0 {name=l120 lab=avdd}
C {devices/lab_pin.sym} 1300 1440 3 0 {name=l121 lab=avss}
C {devices/lab_wire.sym} 960 1300 0 0 {name=l122 lab=pref3_p}
C {devices/lab_wire.sym} 960 1340 0 0 {name=l123 lab=pref3_n}
C {devices/lab_pin.sym} 1140 1280 0 0 {name=l124 lab=fstrobe_ab}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l125 lab=avss}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l126 lab=fs2}
C {devices/lab_pin.sym} 1460 1320 0 1 {name=l127 lab=fr2}
C {devices/lab_pin.sym} 1460 1340 0 1 {name=l128 lab=frb2}
