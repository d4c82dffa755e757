v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -160 40 -160 {}
L 4 40 -160 40 160 {}
L 4 40 160 -40 160 {}
L 4 -40 160 -40 -160 {}
L 4 0 -180 0 -160 {}
T {vrefp} 4 -157 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vrefp dir=inout sim_pinnumber=1}
L 4 0 160 0 180 {}
T {vrefn} 4 145 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vrefn dir=inout sim_pinnumber=2}
L 4 40 140 60 140 {}
T {t1} 35 134 0 1 0.2 0.2 {}
B 5 57.5 137.5 62.5 142.5 {name=t1 dir=inout sim_pinnumber=3}
L 4 40 120 60 120 {}
T {t2} 35 114 0 1 0.2 0.2 {}
B 5 57.5 117.5 62.5 122.5 {name=t2 dir=inout sim_pinnumber=4}
L 4 40 100 60 100 {}
T {t3} 35 94 0 1 0.2 0.2 {}
B 5 57.5 97.5 62.5 102.5 {name=t3 dir=inout sim_pinnumber=5}
L 4 40 80 60 80 {}
T {t4} 35 74 0 1 0.2 0.2 {}
B 5 57.5 77.5 62.5 82.5 {name=t4 dir=inout sim_pinnumber=6}
L 4 40 60 60 60 {}
T {t5} 35 54 0 1 0.2 0.2 {}
B 5 57.5 57.5 62.5 62.5 {name=t5 dir=inout sim_pinnumber=7}
L 4 40 40 60 40 {}
T {t6} 35 34 0 1 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=t6 dir=inout sim_pinnumber=8}
L 4 40 20 60 20 {}
T {t7} 35 14 0 1 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=t7 dir=inout sim_pinnumber=9}
L 4 40 0 60 0 {}
T {t8} 35 -6 0 1 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=t8 dir=inout sim_pinnumber=10}
L 4 40 -20 60 -20 {}
T {t9} 35 -26 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=t9 dir=inout sim_pinnumber=11}
L 4 40 -40 60 -40 {}
T {t10} 35 -46 0 1 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=t10 dir=inout sim_pinnumber=12}
L 4 40 -60 60 -60 {}
T {t11} 35 -66 0 1 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=t11 dir=inout sim_pinnumber=13}
L 4 40 -80 60 -80 {}
T {t12} 35 -86 0 1 0.2 0.2 {}
B 5 57.5 -82.5 62.5 -77.5 {name=t12 dir=inout sim_pinnumber=14}
L 4 40 -100 60 -100 {}
T {t13} 35 -106 0 1 0.2 0.2 {}
B 5 57.5 -102.5 62.5 -97.5 {name=t13 dir=inout sim_pinnumber=15}
L 4 40 -120 60 -120 {}
T {t14} 35 -126 0 1 0.2 0.2 {}
B 5 57.5 -122.5 62.5 -117.5 {name=t14 dir=inout sim_pinnumber=16}
L 4 40 -140 60 -140 {}
T {t15} 35 -146 0 1 0.2 0.2 {}
B 5 57.5 -142.5 62.5 -137.5 {name=t15 dir=inout sim_pinnumber=17}
L 4 -60 0 -40 0 {}
T {avss} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=avss dir=inout sim_pinnumber=18}
T {@symname} -40 -182 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}
