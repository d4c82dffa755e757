v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel bias} -100 -400 0 0 0.5 0.5 {}
N -100 -300 900 -300 {lab=avdd}
N 540 -300 540 -180 {lab=avdd}
N 540 -150 580 -150 {lab=avdd}
N 580 -150 580 -300 {lab=avdd}
N 900 -300 900 -180 {lab=avdd}
N 540 -120 540 120 {lab=vbp}
N 500 -150 460 -150 {lab=vbp}
N 460 -150 460 -60 {lab=vbp}
N 460 -60 540 -60 {lab=vbp}
N 540 0 1100 0 {lab=vbp}
N 900 -120 900 0 {lab=vbp}
N -100 80 280 80 {lab=ibias}
N 280 80 400 80 {lab=ibias}
N 280 80 280 120 {lab=ibias}
N 400 80 400 150 {lab=ibias}
N 320 150 500 150 {lab=ibias}
N -100 300 580 300 {lab=avss}
N 280 180 280 300 {lab=avss}
N 280 150 240 150 {lab=avss}
N 240 150 240 300 {lab=avss}
N 540 180 540 300 {lab=avss}
N 540 150 580 150 {lab=avss}
N 580 150 580 300 {lab=avss}
C {devices/iopin.sym} -100 80 2 0 {name=p1 lab=ibias sim_pinnumber=1}
C {devices/opin.sym} 1100 0 0 0 {name=p2 lab=vbp sim_pinnumber=2}
C {devices/iopin.sym} -100 -300 2 0 {name=p3 lab=avdd sim_pinnumber=3}
C {devices/iopin.sym} -100 300 2 0 {name=p4 lab=avss sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 1 {name=MN1
l=2u
w=4u
ng=1
m=1
as=1.16e-12
ad=1.16e-12
ps=8.58e-06
pd=8.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {diode for ibias, long for
mirror matching} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MN2
l=2u
w=4u
ng=1
m=1
as=1.16e-12
ad=1.16e-12
ps=8.58e-06
pd=8.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {1:1 copy, 10 uA into the
PMOS diode} 620 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -150 0 0 {name=MP1
l=2u
w=4u
ng=1
m=1
as=1.16e-12
ad=1.16e-12
ps=8.58e-06
pd=8.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS diode, unit for the 80
uA tails} 620 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C1
model=cap_cmim
w=3e-05
l=3e-05
m=1
spiceprefix=X}
T {holds vbp while six tails
switch} 1000 -175 0 0 0.25 0.25 {}
