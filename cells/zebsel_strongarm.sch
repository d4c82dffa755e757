v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel StrongARM latch} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=strobe sim_pinnumber=3}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=strobeb sim_pinnumber=4}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=set sim_pinnumber=5}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=reset sim_pinnumber=6}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=resetb sim_pinnumber=7}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=avdd sim_pinnumber=8}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=avss sim_pinnumber=9}
T {strobe is not used inside the cell.
The tail and the reset devices both take strobeb.} -400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP0
l=0.5u
w=24u
ng=4
m=1
as=6.96e-12
ad=6.96e-12
ps=4.858e-05
pd=4.858e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 -300 2 0 {name=l2 lab=strobeb}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l4 lab=avdd}
T {clocked tail, full-rail
gate, 24 um for a decision within
1.1 ns of the strobe at ss_hot} 470 -325 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP1
l=0.7u
w=16u
ng=1
m=1
as=4.64e-12
ad=4.64e-12
ps=3.258e-05
pd=3.258e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} 180 -100 2 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=avdd}
T {16 um x 0.7 um keeps the area
of the first 12 um x 1 um pair for
its matching and passes more current} 270 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP2
l=0.7u
w=16u
ng=1
m=1
as=4.64e-12
ad=4.64e-12
ps=3.258e-05
pd=3.258e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 580 -100 2 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 lab=avdd}
T {matched to MP1} 670 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP3
l=0.5u
w=8u
ng=1
m=1
as=2.32e-12
ad=2.32e-12
ps=1.658e-05
pd=1.658e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 130 0 0 {name=l13 lab=latn}
C {devices/lab_pin.sym} 180 100 2 0 {name=l14 lab=latp}
C {devices/lab_pin.sym} 220 70 0 0 {name=l15 lab=dp}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=avdd}
T {cross-coupled PMOS,
regeneration speed} 270 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP4
l=0.5u
w=8u
ng=1
m=1
as=2.32e-12
ad=2.32e-12
ps=1.658e-05
pd=1.658e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 130 0 0 {name=l17 lab=latp}
C {devices/lab_pin.sym} 580 100 2 0 {name=l18 lab=latn}
C {devices/lab_pin.sym} 620 70 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=avdd}
T {matched to MP3} 670 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN1
l=0.6u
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
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=latn}
C {devices/lab_pin.sym} 180 300 2 0 {name=l22 lab=latp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l23 lab=avss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=avss}
T {cross-coupled NMOS, full-
rail drain} 270 275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2
l=0.6u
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 lab=latp}
C {devices/lab_pin.sym} 580 300 2 0 {name=l26 lab=latn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 lab=avss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 lab=avss}
T {matched to MN1} 670 275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l29 lab=dp}
C {devices/lab_pin.sym} 1080 -100 2 0 {name=l30 lab=strobeb}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l31 lab=avss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l32 lab=avss}
T {reset low, minimum load} 1170 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} 1380 -100 2 0 {name=l34 lab=strobeb}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l35 lab=avss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l36 lab=avss}
T {reset low, minimum load} 1470 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l37 lab=latp}
C {devices/lab_pin.sym} 1680 -100 2 0 {name=l38 lab=strobeb}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l39 lab=avss}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l40 lab=avss}
T {reset low, minimum load} 1770 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MN6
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
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l41 lab=latn}
C {devices/lab_pin.sym} 1980 -100 2 0 {name=l42 lab=strobeb}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l43 lab=avss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l44 lab=avss}
T {reset low, minimum load} 2070 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MP5
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l45 lab=bufp}
C {devices/lab_pin.sym} 1080 300 2 0 {name=l46 lab=latp}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l47 lab=avdd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l48 lab=avdd}
T {gives both latch nodes the
same load whatever the SR
latch holds} 1170 275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 500 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1120 470 0 0 {name=l49 lab=bufp}
C {devices/lab_pin.sym} 1080 500 2 0 {name=l50 lab=latp}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l51 lab=avss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l52 lab=avss}
T {minimum load on the latch
node} 1170 475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 300 0 0 {name=MP7
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l61 lab=bufn}
C {devices/lab_pin.sym} 1680 300 2 0 {name=l62 lab=latn}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l63 lab=avdd}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l64 lab=avdd}
T {matched to MP5} 1770 275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 500 0 0 {name=MN9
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
C {devices/lab_pin.sym} 1720 470 0 0 {name=l65 lab=bufn}
C {devices/lab_pin.sym} 1680 500 2 0 {name=l66 lab=latn}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l67 lab=avss}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l68 lab=avss}
T {matched to MN7} 1770 475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MPA1
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l1d lab=setb}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l1g lab=latp}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l1s lab=avdd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l1b lab=avdd}
T {NAND: setb falls only once latp is high and latn low, so setb and resetb are never low together} 1490 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPA2
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l2d lab=setb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l2g lab=bufn}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l2s lab=avdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l2b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MNA1
l=0.6u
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
C {devices/lab_pin.sym} 1420 470 0 1 {name=l3d lab=setb}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l3g lab=latp}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l3s lab=nsa}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l3b lab=avss}
T {series pair, 4 um, so setb falls soon after latp crosses mid-rail} 1490 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MNA2
l=0.6u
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
C {devices/lab_pin.sym} 1420 670 0 1 {name=l4d lab=nsa}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l4g lab=bufn}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l4s lab=avss}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l4b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPA3
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l5d lab=resetb}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l5g lab=latn}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l5s lab=avdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l5b lab=avdd}
T {matched to MPA1} 2090 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MPA4
l=0.5u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l6d lab=resetb}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l6g lab=bufp}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l6s lab=avdd}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l6b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=MNA3
l=0.6u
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
C {devices/lab_pin.sym} 2020 470 0 1 {name=l7d lab=resetb}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l7g lab=latn}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l7s lab=nra}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l7b lab=avss}
T {matched to MNA1} 2090 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=MNA4
l=0.6u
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
C {devices/lab_pin.sym} 2020 670 0 1 {name=l8d lab=nra}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l8g lab=bufp}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l8s lab=avss}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l8b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 300 0 0 {name=MPO1
l=0.5u
w=6u
ng=1
m=1
as=1.74e-12
ad=1.74e-12
ps=1.258e-05
pd=1.258e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l1d lab=set}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l1g lab=setb}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l1s lab=avdd}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l1b lab=avdd}
T {set and reset drive the select decode, the SR latch and 10 fF of wire} 2690 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MNO1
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
C {devices/lab_pin.sym} 2620 470 0 1 {name=l2d lab=set}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l2g lab=setb}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l2s lab=avss}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l2b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 300 0 0 {name=MPO2
l=0.5u
w=6u
ng=1
m=1
as=1.74e-12
ad=1.74e-12
ps=1.258e-05
pd=1.258e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l3d lab=reset}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l3g lab=resetb}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l3s lab=avdd}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l3b lab=avdd}
T {matched to MPO1} 2990 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 500 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 2920 470 0 1 {name=l4d lab=reset}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l4g lab=resetb}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l4s lab=avss}
C {devices/lab_pin.sym} 2920 500 0 1 {name=l4b lab=avss}
