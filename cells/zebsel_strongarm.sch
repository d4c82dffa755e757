v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel StrongARM latch} -100 -540 0 0 0.5 0.5 {}
N 600 -420 600 -380 {lab=avdd}
N 600 -350 650 -350 {lab=avdd}
N 650 -350 650 -420 {lab=avdd}
N -100 -350 560 -350 {lab=strobeb}
N 600 -320 600 -270 {lab=tail}
N 400 -270 800 -270 {lab=tail}
N 400 -270 400 -230 {lab=tail}
N 800 -270 800 -230 {lab=tail}
N -100 -200 360 -200 {lab=inp}
N 840 -200 1000 -200 {lab=inn}
N 400 -200 460 -200 {lab=avdd}
N 800 -200 740 -200 {lab=avdd}
N 400 -170 400 -70 {lab=dp}
N 800 -170 800 -70 {lab=dn}
N 400 -10 400 110 {lab=latn}
N 800 -10 800 110 {lab=latp}
N 400 -40 340 -40 {lab=avdd}
N 800 -40 860 -40 {lab=avdd}
N 440 -40 440 140 {lab=latp}
N 440 20 800 20 {lab=latp}
N 760 -40 760 140 {lab=latn}
N 760 50 400 50 {lab=latn}
N 400 170 400 260 {lab=avss}
N 800 170 800 260 {lab=avss}
N 400 140 350 140 {lab=avss}
N 350 140 350 260 {lab=avss}
N 800 140 850 140 {lab=avss}
N 850 140 850 260 {lab=avss}
N 140 -130 140 -140 {lab=dp}
N 140 -140 400 -140 {lab=dp}
N 140 -70 140 -50 {lab=avss}
N 140 -50 200 -50 {lab=avss}
N 140 -100 200 -100 {lab=avss}
N 140 110 140 80 {lab=latn}
N 140 80 400 80 {lab=latn}
N 140 170 140 260 {lab=avss}
N 140 140 200 140 {lab=avss}
N 1060 -130 1060 -140 {lab=dn}
N 1060 -140 800 -140 {lab=dn}
N 1060 -70 1060 -50 {lab=avss}
N 1060 -50 1000 -50 {lab=avss}
N 1060 -100 1000 -100 {lab=avss}
N 1060 110 1060 80 {lab=latp}
N 1060 80 800 80 {lab=latp}
N 1060 170 1060 260 {lab=avss}
N 1060 140 1000 140 {lab=avss}
N -100 340 -40 340 {lab=strobe}
N 1420 -280 1420 -420 {lab=avdd}
N 1420 -250 1460 -250 {lab=avdd}
N 1460 -250 1460 -420 {lab=avdd}
N 1420 60 1420 260 {lab=avss}
N 1420 30 1460 30 {lab=avss}
N 1460 30 1460 260 {lab=avss}
N 1380 -250 1380 30 {lab=latn}
N 1420 -220 1420 0 {lab=bufn}
N 1340 -110 1380 -110 {lab=latn}
N 1420 -110 1680 -110 {lab=bufn}
N 1720 -280 1720 -420 {lab=avdd}
N 1720 -250 1760 -250 {lab=avdd}
N 1760 -250 1760 -420 {lab=avdd}
N 1920 -280 1920 -420 {lab=avdd}
N 1920 -250 1960 -250 {lab=avdd}
N 1960 -250 1960 -420 {lab=avdd}
N 1920 180 1920 260 {lab=avss}
N 1920 30 1960 30 {lab=avss}
N 1960 30 1960 150 {lab=avss}
N 1920 150 1960 150 {lab=avss}
N 1960 150 1960 260 {lab=avss}
N 1920 60 1920 120 {lab=nsa}
N 1920 -220 1920 0 {lab=setb}
N 1720 -220 1720 -190 {lab=setb}
N 1720 -190 1920 -190 {lab=setb}
N 1680 -250 1680 150 {lab=bufn}
N 1680 150 1880 150 {lab=bufn}
N 1840 -250 1880 -250 {lab=latp}
N 1840 30 1880 30 {lab=latp}
N 2320 -280 2320 -420 {lab=avdd}
N 2320 -250 2360 -250 {lab=avdd}
N 2360 -250 2360 -420 {lab=avdd}
N 2320 60 2320 260 {lab=avss}
N 2320 30 2360 30 {lab=avss}
N 2360 30 2360 260 {lab=avss}
N 2280 -250 2280 30 {lab=setb}
N 2320 -220 2320 0 {lab=set}
N 1920 -110 2280 -110 {lab=setb}
N 2320 -110 2440 -110 {lab=set}
N 2720 -280 2720 -420 {lab=avdd}
N 2720 -250 2760 -250 {lab=avdd}
N 2760 -250 2760 -420 {lab=avdd}
N 2720 60 2720 260 {lab=avss}
N 2720 30 2760 30 {lab=avss}
N 2760 30 2760 260 {lab=avss}
N 2680 -250 2680 30 {lab=latp}
N 2720 -220 2720 0 {lab=bufp}
N 2640 -110 2680 -110 {lab=latp}
N 2720 -110 2980 -110 {lab=bufp}
N 3020 -280 3020 -420 {lab=avdd}
N 3020 -250 3060 -250 {lab=avdd}
N 3060 -250 3060 -420 {lab=avdd}
N 3220 -280 3220 -420 {lab=avdd}
N 3220 -250 3260 -250 {lab=avdd}
N 3260 -250 3260 -420 {lab=avdd}
N 3220 180 3220 260 {lab=avss}
N 3220 30 3260 30 {lab=avss}
N 3260 30 3260 150 {lab=avss}
N 3220 150 3260 150 {lab=avss}
N 3260 150 3260 260 {lab=avss}
N 3220 60 3220 120 {lab=nra}
N 3220 -220 3220 0 {lab=resetb}
N 3020 -220 3020 -190 {lab=resetb}
N 3020 -190 3220 -190 {lab=resetb}
N 2980 -250 2980 150 {lab=bufp}
N 2980 150 3180 150 {lab=bufp}
N 3140 -250 3180 -250 {lab=latn}
N 3140 30 3180 30 {lab=latn}
N 3620 -280 3620 -420 {lab=avdd}
N 3620 -250 3660 -250 {lab=avdd}
N 3660 -250 3660 -420 {lab=avdd}
N 3620 60 3620 260 {lab=avss}
N 3620 30 3660 30 {lab=avss}
N 3660 30 3660 260 {lab=avss}
N 3580 -250 3580 30 {lab=resetb}
N 3620 -220 3620 0 {lab=reset}
N 3220 -110 3580 -110 {lab=resetb}
N 3500 -110 3500 -40 {lab=resetb}
N 3620 -110 3740 -110 {lab=reset}
N -100 -420 3660 -420 {lab=avdd}
N -100 260 3660 260 {lab=avss}
C {devices/ipin.sym} -100 -200 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} 1000 -200 2 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/ipin.sym} -100 340 0 0 {name=p3 lab=strobe sim_pinnumber=3}
C {devices/ipin.sym} -100 -350 0 0 {name=p4 lab=strobeb sim_pinnumber=4}
C {devices/opin.sym} 2440 -110 0 0 {name=p5 lab=set sim_pinnumber=5}
C {devices/opin.sym} 3740 -110 0 0 {name=p6 lab=reset sim_pinnumber=6}
C {devices/iopin.sym} 3500 -40 0 0 {name=p7 lab=resetb sim_pinnumber=7}
C {devices/iopin.sym} -100 -420 2 0 {name=p8 lab=avdd sim_pinnumber=8}
C {devices/iopin.sym} -100 260 2 0 {name=p9 lab=avss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -350 0 0 {name=MP0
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
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MP1
l=1u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -200 0 1 {name=MP2
l=1u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -40 0 1 {name=MP3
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
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -40 0 0 {name=MP4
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
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 1 {name=MN1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 780 140 0 0 {name=MN2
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
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -100 0 0 {name=MN3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -100 0 1 {name=MN4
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 140 0 1 {name=MN5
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
C {sg13g2_pr/sg13_hv_nmos.sym} 120 140 0 0 {name=MN6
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MP7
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 30 0 0 {name=MN9
l=0.6u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -250 0 0 {name=MPA2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MPA1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 30 0 0 {name=MNA1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 150 0 0 {name=MNA2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -250 0 0 {name=MPO1
l=0.5u
w=3u
ng=1
m=1
as=8.7e-13
ad=8.7e-13
ps=6.58e-06
pd=6.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 30 0 0 {name=MNO1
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=MP5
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 30 0 0 {name=MN7
l=0.6u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -250 0 0 {name=MPA4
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -250 0 0 {name=MPA3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 30 0 0 {name=MNA3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 150 0 0 {name=MNA4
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -250 0 0 {name=MPO2
l=0.5u
w=3u
ng=1
m=1
as=8.7e-13
ad=8.7e-13
ps=6.58e-06
pd=6.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 30 0 0 {name=MNO2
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
T {strobe is not used inside the cell.
The tail and the reset devices both take strobeb.} -100 380 0 0 0.25 0.25 {}
T {clocked tail, full-rail
gate, 24 um for a decision within
1.1 ns of the strobe at ss_hot} 690 -385 0 0 0.25 0.25 {}
T {16 um x 1 um: behind the 40 uA
preamp's gain it reads the offset of
24 um at ff_cold with a third less charge} 150 -260 0 0 0.25 0.25 {}
T {matched to MP1} 870 -260 0 0 0.25 0.25 {}
T {cross-coupled PMOS,
regeneration speed} 170 -25 0 0 0.25 0.25 {}
T {matched to MP3} 900 -15 0 0 0.25 0.25 {}
T {cross-coupled NMOS, full-
rail drain} 170 180 0 0 0.25 0.25 {}
T {matched to MN1} 870 190 0 0 0.25 0.25 {}
T {reset low, minimum load} -120 -125 0 0 0.25 0.25 {}
T {reset low, minimum load} 1000 -178 0 0 0.25 0.25 {}
T {reset low, minimum load} 1080 190 0 0 0.25 0.25 {}
T {reset low, minimum load} -120 115 0 0 0.25 0.25 {}
T {matched to MP5} 1490 -275 0 0 0.25 0.25 {}
T {matched to MN7} 1490 5 0 0 0.25 0.25 {}
T {NAND: setb falls only once
latp is high and latn low, so
setb and resetb are never low
together; 1 um pull-ups} 1990 -400 0 0 0.25 0.25 {}
T {series pair, 2 um, so setb
falls soon after latp crosses
mid-rail into the 3 um inverter} 1990 5 0 0 0.25 0.25 {}
T {3 um: set and reset drive up to
two select NAND2 inputs, the SR
latch and 10 fF of wire; the 2 um
NMOS pulls them low at reset,
which opens the select} 2390 -275 0 0 0.25 0.25 {}
T {gives both latch nodes the
same load whatever the SR
latch holds; 1 um over 0.5 um
keeps the switching point high
and the latch load light} 2790 -275 0 0 0.25 0.25 {}
T {minimum load on the latch
node} 2790 5 0 0 0.25 0.25 {}
T {matched to MPA1} 3290 -400 0 0 0.25 0.25 {}
T {matched to MNA1} 3290 5 0 0 0.25 0.25 {}
T {matched to MPO1} 3690 -275 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 250 -140 0 0 {name=l1 lab=dp}
C {devices/lab_wire.sym} 950 -140 0 0 {name=l2 lab=dn}
C {devices/lab_wire.sym} 500 -270 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l4 lab=avdd}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l6 lab=avdd}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l7 lab=avdd}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l8 lab=avss}
C {devices/lab_pin.sym} 200 140 0 1 {name=l9 lab=avss}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l10 lab=avss}
C {devices/lab_pin.sym} 1000 140 0 0 {name=l11 lab=avss}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l12 lab=strobeb}
C {devices/lab_pin.sym} 100 140 0 0 {name=l13 lab=strobeb}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l14 lab=strobeb}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l15 lab=strobeb}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l16 lab=avss}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l17 lab=avss}
C {devices/noconn.sym} -40 340 0 0 {name=l18}
C {devices/lab_wire.sym} 250 80 0 0 {name=l19 lab=latn}
C {devices/lab_wire.sym} 950 80 0 0 {name=l20 lab=latp}
C {devices/lab_pin.sym} 1340 -110 0 0 {name=l21 lab=latn}
C {devices/lab_wire.sym} 1550 -110 0 0 {name=l22 lab=bufn}
C {devices/lab_wire.sym} 1920 90 0 0 {name=l23 lab=nsa}
C {devices/lab_pin.sym} 1840 -250 0 0 {name=l24 lab=latp}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l25 lab=latp}
C {devices/lab_wire.sym} 2100 -110 0 0 {name=l26 lab=setb}
C {devices/lab_pin.sym} 2640 -110 0 0 {name=l27 lab=latp}
C {devices/lab_wire.sym} 2850 -110 0 0 {name=l28 lab=bufp}
C {devices/lab_wire.sym} 3220 90 0 0 {name=l29 lab=nra}
C {devices/lab_pin.sym} 3140 -250 0 0 {name=l30 lab=latn}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l31 lab=latn}
