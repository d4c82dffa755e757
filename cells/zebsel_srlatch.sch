v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel SR latch} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -430 0 0 {name=p1 lab=set sim_pinnumber=1}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=resetb sim_pinnumber=2}
C {devices/opin.sym} -400 -370 0 0 {name=p3 lab=qb sim_pinnumber=3}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=avdd sim_pinnumber=4}
C {devices/iopin.sym} -400 -310 0 0 {name=p5 lab=avss sim_pinnumber=5}
T {set and resetb are never active together, so qb is driven by one device at a time and the keeper only holds it between strobes.} -400 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1
l=0.6u
w=3u
ng=1
m=1
as=8.7e-13
ad=8.7e-13
ps=6.58e-06
pd=6.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1d lab=qb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1g lab=set}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1s lab=avss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l1b lab=avss}
T {pulls qb low in one gate delay; 3 um for the decode, the down-shifter and 10 fF of wire} 90 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.5u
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2d lab=qb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2g lab=resetb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2s lab=avdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2b lab=avdd}
T {pulls qb high in one gate delay} 90 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP2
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
C {devices/lab_pin.sym} 520 -170 0 1 {name=l3d lab=q}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l3g lab=qb}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l3s lab=avdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l3b lab=avdd}
T {keeper inverter} 590 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l4d lab=q}
C {devices/lab_pin.sym} 480 100 0 0 {name=l4g lab=qb}
C {devices/lab_pin.sym} 520 130 0 1 {name=l4s lab=avss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l4b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 920 -170 0 1 {name=l5d lab=qb}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l5g lab=q}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l5s lab=avdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l5b lab=avdd}
T {weak feedback, long so that MN1 and MP1 overpower it} 990 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN3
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l6d lab=qb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l6g lab=q}
C {devices/lab_pin.sym} 920 130 0 1 {name=l6s lab=avss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l6b lab=avss}
