v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel bias} -400 -500 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ibias sim_pinnumber=1}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=vbp sim_pinnumber=2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=avdd sim_pinnumber=3}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=avss sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 200 2 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=avss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=avss}
T {diode for ibias, long for
mirror matching} 70 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 lab=avss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 lab=avss}
T {1:1 copy, 10 uA into the
PMOS diode} 570 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 520 -70 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 480 -100 2 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l12 lab=avdd}
T {PMOS diode, unit for the 80
uA tails} 570 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C1
model=cap_cmim
w=3e-05
l=3e-05
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l14 lab=vbp}
T {holds vbp while six tails
switch} 1070 -125 0 0 0.25 0.25 {}
