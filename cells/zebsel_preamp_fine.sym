v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in sim_pinnumber=1}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in sim_pinnumber=2}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out sim_pinnumber=3}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out sim_pinnumber=4}
L 4 -100 20 -80 20 {}
T {eq} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=eq dir=in sim_pinnumber=5}
L 4 -100 40 -80 40 {}
T {eqb} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=eqb dir=in sim_pinnumber=6}
L 4 -100 0 -80 0 {}
T {vbp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in sim_pinnumber=7}
L 4 0 -80 0 -60 {}
T {avdd} 4 -57 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=avdd dir=inout sim_pinnumber=8}
L 4 0 60 0 80 {}
T {avss} 4 45 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=avss dir=inout sim_pinnumber=9}
T {@symname} -80 -82 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.2 0.2 {}
