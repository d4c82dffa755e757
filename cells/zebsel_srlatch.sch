v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel SR latch} -100 -420 0 0 0.4 0.4 {}
N -100 -300 760 -300 {lab=avdd}
N -100 300 760 300 {lab=avss}
N 120 -180 120 -300 {lab=avdd}
N 120 -150 160 -150 {lab=avdd}
N 160 -150 160 -300 {lab=avdd}
N 120 180 120 300 {lab=avss}
N 120 150 160 150 {lab=avss}
N 160 150 160 300 {lab=avss}
N 120 -120 120 120 {lab=qb}
N -100 -150 80 -150 {lab=resetb}
N -100 150 80 150 {lab=set}
N 420 -180 420 -300 {lab=avdd}
N 420 -150 460 -150 {lab=avdd}
N 460 -150 460 -300 {lab=avdd}
N 420 180 420 300 {lab=avss}
N 420 150 460 150 {lab=avss}
N 460 150 460 300 {lab=avss}
N 380 -150 380 150 {lab=qb}
N 420 -120 420 120 {lab=q}
N 120 0 380 0 {lab=qb}
N 720 -180 720 -300 {lab=avdd}
N 720 -150 760 -150 {lab=avdd}
N 760 -150 760 -300 {lab=avdd}
N 720 180 720 300 {lab=avss}
N 720 150 760 150 {lab=avss}
N 760 150 760 300 {lab=avss}
N 680 -150 680 150 {lab=q}
N 720 -120 720 120 {lab=qb}
N 420 -60 680 -60 {lab=q}
N 720 60 380 60 {lab=qb}
N 720 0 900 0 {lab=qb}
C {devices/ipin.sym} -100 150 0 0 {name=p1 lab=set sim_pinnumber=1}
C {devices/ipin.sym} -100 -150 0 0 {name=p2 lab=resetb sim_pinnumber=2}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=qb sim_pinnumber=3}
C {devices/iopin.sym} -100 -300 2 0 {name=p4 lab=avdd sim_pinnumber=4}
C {devices/iopin.sym} -100 300 2 0 {name=p5 lab=avss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MP1
l=0.5u
w=1.5u
ng=1
m=1
as=4.35e-13
ad=4.35e-13
ps=3.58e-06
pd=3.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MN1
l=0.6u
w=1u
ng=1
m=1
as=2.9e-13
ad=2.9e-13
ps=2.58e-06
pd=2.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MP2
l=0.5u
w=1u
ng=1
m=1
as=2.9e-13
ad=2.9e-13
ps=2.58e-06
pd=2.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN2
l=0.6u
w=1u
ng=1
m=1
as=2.9e-13
ad=2.9e-13
ps=2.58e-06
pd=2.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=MP3
l=2u
w=0.5u
ng=1
m=1
as=1.45e-13
ad=1.45e-13
ps=1.58e-06
pd=1.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MN3
l=2u
w=0.5u
ng=1
m=1
as=1.45e-13
ad=1.45e-13
ps=1.58e-06
pd=1.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls qb high in one gate
delay; 1.5 um, light on resetb} 190 -240 0 0 0.25 0.25 {}
T {pulls qb low in one gate
delay; 1 um for the down-
shifter, the keeper and 10 fF
of wire, which the logic reads
5 ns later} 190 195 0 0 0.25 0.25 {}
T {keeper inverter} 470 -240 0 0 0.25 0.25 {}
T {weak feedback, long so
that MN1 and MP1
overpower it} 790 -240 0 0 0.25 0.25 {}
T {set and resetb are never active together, so qb is driven by one device at a time and the keeper only holds it between strobes.} -100 350 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 550 -60 0 0 {name=l1 lab=q}
