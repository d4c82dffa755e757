v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel SR latch} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=s sim_pinnumber=1}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=r sim_pinnumber=2}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=qb sim_pinnumber=3}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=avdd sim_pinnumber=4}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=avss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP1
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
C {devices/lab_pin.sym} 220 -270 0 0 {name=l1 lab=qmid}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l2 lab=r}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 lab=avdd}
T {series pair, twice the NMOS
width} 270 -325 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP2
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
C {devices/lab_pin.sym} 220 -70 0 0 {name=l5 lab=ql}
C {devices/lab_pin.sym} 180 -100 2 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l7 lab=qmid}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=avdd}
T {full-rail gate and drain} 270 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MN1
l=0.6u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 120 0 0 {name=l9 lab=ql}
C {devices/lab_pin.sym} 80 150 2 0 {name=l10 lab=r}
C {devices/lab_pin.sym} 120 180 0 0 {name=l11 lab=avss}
C {devices/lab_pin.sym} 120 150 0 0 {name=l12 lab=avss}
T {reset pull-down} 170 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN2
l=0.6u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 120 0 0 {name=l13 lab=ql}
C {devices/lab_pin.sym} 380 150 2 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l15 lab=avss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l16 lab=avss}
T {feedback pull-down} 470 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP3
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
C {devices/lab_pin.sym} 920 -270 0 0 {name=l17 lab=qbmid}
C {devices/lab_pin.sym} 880 -300 2 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l20 lab=avdd}
T {matched to MP1} 970 -325 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP4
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
C {devices/lab_pin.sym} 920 -70 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 880 -100 2 0 {name=l22 lab=ql}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l23 lab=qbmid}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l24 lab=avdd}
T {matched to MP2} 970 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN3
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
C {devices/lab_pin.sym} 820 120 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 780 150 2 0 {name=l26 lab=s}
C {devices/lab_pin.sym} 820 180 0 0 {name=l27 lab=avss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l28 lab=avss}
T {set pull-down, 3 um because qb is the latch node itself and carries the output load} 870 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MN4
l=0.6u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 1080 150 2 0 {name=l30 lab=ql}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l31 lab=avss}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l32 lab=avss}
T {feedback pull-down} 1170 125 0 0 0.25 0.25 {}
