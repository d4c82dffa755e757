v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel down-shifter} -100 -300 0 0 0.4 0.4 {}
N -100 -200 260 -200 {lab=dvdd}
N 220 -200 220 -130 {lab=dvdd}
N 220 -100 260 -100 {lab=dvdd}
N 260 -100 260 -200 {lab=dvdd}
N -100 200 260 200 {lab=avss}
N 220 130 220 200 {lab=avss}
N 220 100 260 100 {lab=avss}
N 260 100 260 200 {lab=avss}
N 220 -70 220 70 {lab=out}
N 220 0 500 0 {lab=out}
N 180 -100 140 -100 {lab=in}
N 140 -100 140 100 {lab=in}
N 140 100 180 100 {lab=in}
N -100 0 140 0 {lab=in}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 500 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -200 2 0 {name=p3 lab=dvdd}
C {devices/iopin.sym} -100 200 2 0 {name=p4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {4 um, because its gate drive is
only DVDD} 300 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN w=1e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {1 um, because it gets the full
AVDD swing and should load the
comparator output lightly} 300 75 0 0 0.25 0.25 {}
