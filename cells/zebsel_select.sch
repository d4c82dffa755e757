v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel done detector and select decode} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -430 0 0 {name=p1 lab=setb0 sim_pinnumber=1}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=resetb0 sim_pinnumber=2}
C {devices/ipin.sym} -400 -370 0 0 {name=p3 lab=setb1 sim_pinnumber=3}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=resetb1 sim_pinnumber=4}
C {devices/ipin.sym} -400 -310 0 0 {name=p5 lab=setb2 sim_pinnumber=5}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=resetb2 sim_pinnumber=6}
C {devices/ipin.sym} -400 -250 0 0 {name=p7 lab=qb0 sim_pinnumber=7}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=qb1 sim_pinnumber=8}
C {devices/ipin.sym} -400 -190 0 0 {name=p9 lab=qb2 sim_pinnumber=9}
C {devices/opin.sym} -400 -160 0 0 {name=p10 lab=connect sim_pinnumber=10}
C {devices/opin.sym} -400 -130 0 0 {name=p11 lab=connectb sim_pinnumber=11}
C {devices/opin.sym} -400 -100 0 0 {name=p12 lab=sel0 sim_pinnumber=12}
C {devices/opin.sym} -400 -70 0 0 {name=p13 lab=sel0b sim_pinnumber=13}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=sel1 sim_pinnumber=14}
C {devices/opin.sym} -400 -10 0 0 {name=p15 lab=sel1b sim_pinnumber=15}
C {devices/opin.sym} -400 20 0 0 {name=p16 lab=sel2 sim_pinnumber=16}
C {devices/opin.sym} -400 50 0 0 {name=p17 lab=sel2b sim_pinnumber=17}
C {devices/opin.sym} -400 80 0 0 {name=p18 lab=sel3 sim_pinnumber=18}
C {devices/opin.sym} -400 110 0 0 {name=p19 lab=sel3b sim_pinnumber=19}
C {devices/iopin.sym} -400 140 0 0 {name=p20 lab=avdd sim_pinnumber=20}
C {devices/iopin.sym} -400 170 0 0 {name=p21 lab=avss sim_pinnumber=21}
T {The coarse strobe stays high to the end of C, so the StrongARM outputs themselves hold done until the next sample phase. A latch output qb settles one gate after its StrongARM decides and c one gate later, while the decode gates see connect three gates after the decision, so no select closes on a stale quarter.} -400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPC0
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1d lab=c0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1g lab=qb0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1s lab=avdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1b lab=avdd}
T {local complement, light load on the latch node} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNC0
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2d lab=c0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2g lab=qb0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2s lab=avss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3d lab=c1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3g lab=qb1}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l3s lab=avdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l4d lab=c1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l4g lab=qb1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l4s lab=avss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l5d lab=c2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l5g lab=qb2}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5s lab=avdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l5b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l6d lab=c2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l6g lab=qb2}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l6s lab=avss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l6b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPD0A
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l7d lab=d0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l7g lab=setb0}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l7s lab=avdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l7b lab=avdd}
T {NAND2, either output low ends the wait} 990 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MPD0B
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
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l8d lab=d0}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l8g lab=resetb0}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l8s lab=avdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MND0A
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l9d lab=d0}
C {devices/lab_pin.sym} 880 100 0 0 {name=l9g lab=setb0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9s lab=nd0}
C {devices/lab_pin.sym} 920 100 0 1 {name=l9b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MND0B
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l10d lab=nd0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l10g lab=resetb0}
C {devices/lab_pin.sym} 920 330 0 1 {name=l10s lab=avss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l10b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPD1A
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l11d lab=d1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l11g lab=setb1}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l11s lab=avdd}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l11b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MPD1B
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
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l12d lab=d1}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l12g lab=resetb1}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l12s lab=avdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l12b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MND1A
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l13d lab=d1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l13g lab=setb1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l13s lab=nd1}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l13b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MND1B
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=l14d lab=nd1}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l14g lab=resetb1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l14s lab=avss}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l14b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MPD2A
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
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l15d lab=d2}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l15g lab=setb2}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l15s lab=avdd}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l15b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MPD2B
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
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l16d lab=d2}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l16g lab=resetb2}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l16s lab=avdd}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l16b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MND2A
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l17d lab=d2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l17g lab=setb2}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l17s lab=nd2}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l17b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=MND2B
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
C {devices/lab_pin.sym} 1920 270 0 1 {name=l18d lab=nd2}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l18g lab=resetb2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l18s lab=avss}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l18b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l19d lab=doneb}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l19g lab=d0}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l19s lab=avdd}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l19b lab=avdd}
T {NAND3, series NMOS} 2490 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l20d lab=doneb}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l20g lab=d1}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l20s lab=avdd}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l20b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 0 0 {name=MPA3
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
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l21d lab=doneb}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l21g lab=d2}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l21s lab=avdd}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l21b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MNA1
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l22d lab=doneb}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l22g lab=d0}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l22s lab=na}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l22b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNA2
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
C {devices/lab_pin.sym} 2420 270 0 1 {name=l23d lab=na}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l23g lab=d1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l23s lab=nb}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l23b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MNA3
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
C {devices/lab_pin.sym} 2420 470 0 1 {name=l24d lab=nb}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l24g lab=d2}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l24s lab=avss}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l24b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l25d lab=connect}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l25g lab=doneb}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l25s lab=avdd}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l25b lab=avdd}
T {drives four decode gates, three fine equalizers and 30 fF of wire} 3290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -100 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l26d lab=connect}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l26g lab=doneb}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l26s lab=avss}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l26b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -300 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l27d lab=connectb}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l27g lab=connect}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l27s lab=avdd}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l27b lab=avdd}
T {drives three fine equalizers and 30 fF of wire} 3590 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -100 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l28d lab=connectb}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l28g lab=connect}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l28s lab=avss}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l28b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MPS0A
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
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l29d lab=sel0b}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l29g lab=connect}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l29s lab=avdd}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l29b lab=avdd}
T {parallel pull-up} 4090 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=MPS0B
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
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l30d lab=sel0b}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l30g lab=qb1}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l30s lab=avdd}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l30b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -300 0 0 {name=MPS0C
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
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l31d lab=sel0b}
C {devices/lab_pin.sym} 4380 -300 0 0 {name=l31g lab=qb0}
C {devices/lab_pin.sym} 4420 -330 0 1 {name=l31s lab=avdd}
C {devices/lab_pin.sym} 4420 -300 0 1 {name=l31b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 100 0 0 {name=MNS0A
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
C {devices/lab_pin.sym} 4020 70 0 1 {name=l32d lab=sel0b}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l32g lab=connect}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l32s lab=sa0}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l32b lab=avss}
T {NAND3, series NMOS} 4090 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MNS0B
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
C {devices/lab_pin.sym} 4020 270 0 1 {name=l33d lab=sa0}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l33g lab=qb1}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l33s lab=sb0}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l33b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 500 0 0 {name=MNS0C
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
C {devices/lab_pin.sym} 4020 470 0 1 {name=l34d lab=sb0}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l34g lab=qb0}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l34s lab=avss}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l34b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -300 0 0 {name=MPO0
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
C {devices/lab_pin.sym} 4620 -270 0 1 {name=l35d lab=sel0}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l35g lab=sel0b}
C {devices/lab_pin.sym} 4620 -330 0 1 {name=l35s lab=avdd}
C {devices/lab_pin.sym} 4620 -300 0 1 {name=l35b lab=avdd}
T {drives three 4 um gates and 30 fF} 4690 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 100 0 0 {name=MNO0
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
C {devices/lab_pin.sym} 4620 70 0 1 {name=l36d lab=sel0}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l36g lab=sel0b}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l36s lab=avss}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l36b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -300 0 0 {name=MPS1A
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
C {devices/lab_pin.sym} 4920 -270 0 1 {name=l37d lab=sel1b}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=l37g lab=connect}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l37s lab=avdd}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=l37b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -300 0 0 {name=MPS1B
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
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l38d lab=sel1b}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l38g lab=qb1}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l38s lab=avdd}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l38b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -300 0 0 {name=MPS1C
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
C {devices/lab_pin.sym} 5320 -270 0 1 {name=l39d lab=sel1b}
C {devices/lab_pin.sym} 5280 -300 0 0 {name=l39g lab=c0}
C {devices/lab_pin.sym} 5320 -330 0 1 {name=l39s lab=avdd}
C {devices/lab_pin.sym} 5320 -300 0 1 {name=l39b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 100 0 0 {name=MNS1A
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
C {devices/lab_pin.sym} 4920 70 0 1 {name=l40d lab=sel1b}
C {devices/lab_pin.sym} 4880 100 0 0 {name=l40g lab=connect}
C {devices/lab_pin.sym} 4920 130 0 1 {name=l40s lab=sa1}
C {devices/lab_pin.sym} 4920 100 0 1 {name=l40b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 300 0 0 {name=MNS1B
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
C {devices/lab_pin.sym} 4920 270 0 1 {name=l41d lab=sa1}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l41g lab=qb1}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l41s lab=sb1}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l41b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 500 0 0 {name=MNS1C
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
C {devices/lab_pin.sym} 4920 470 0 1 {name=l42d lab=sb1}
C {devices/lab_pin.sym} 4880 500 0 0 {name=l42g lab=c0}
C {devices/lab_pin.sym} 4920 530 0 1 {name=l42s lab=avss}
C {devices/lab_pin.sym} 4920 500 0 1 {name=l42b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -300 0 0 {name=MPO1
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
C {devices/lab_pin.sym} 5520 -270 0 1 {name=l43d lab=sel1}
C {devices/lab_pin.sym} 5480 -300 0 0 {name=l43g lab=sel1b}
C {devices/lab_pin.sym} 5520 -330 0 1 {name=l43s lab=avdd}
C {devices/lab_pin.sym} 5520 -300 0 1 {name=l43b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 100 0 0 {name=MNO1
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
C {devices/lab_pin.sym} 5520 70 0 1 {name=l44d lab=sel1}
C {devices/lab_pin.sym} 5480 100 0 0 {name=l44g lab=sel1b}
C {devices/lab_pin.sym} 5520 130 0 1 {name=l44s lab=avss}
C {devices/lab_pin.sym} 5520 100 0 1 {name=l44b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -300 0 0 {name=MPS2A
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
C {devices/lab_pin.sym} 5820 -270 0 1 {name=l45d lab=sel2b}
C {devices/lab_pin.sym} 5780 -300 0 0 {name=l45g lab=connect}
C {devices/lab_pin.sym} 5820 -330 0 1 {name=l45s lab=avdd}
C {devices/lab_pin.sym} 5820 -300 0 1 {name=l45b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -300 0 0 {name=MPS2B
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
C {devices/lab_pin.sym} 6020 -270 0 1 {name=l46d lab=sel2b}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=l46g lab=c1}
C {devices/lab_pin.sym} 6020 -330 0 1 {name=l46s lab=avdd}
C {devices/lab_pin.sym} 6020 -300 0 1 {name=l46b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -300 0 0 {name=MPS2C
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
C {devices/lab_pin.sym} 6220 -270 0 1 {name=l47d lab=sel2b}
C {devices/lab_pin.sym} 6180 -300 0 0 {name=l47g lab=qb2}
C {devices/lab_pin.sym} 6220 -330 0 1 {name=l47s lab=avdd}
C {devices/lab_pin.sym} 6220 -300 0 1 {name=l47b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 100 0 0 {name=MNS2A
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
C {devices/lab_pin.sym} 5820 70 0 1 {name=l48d lab=sel2b}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l48g lab=connect}
C {devices/lab_pin.sym} 5820 130 0 1 {name=l48s lab=sa2}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l48b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 300 0 0 {name=MNS2B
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
C {devices/lab_pin.sym} 5820 270 0 1 {name=l49d lab=sa2}
C {devices/lab_pin.sym} 5780 300 0 0 {name=l49g lab=c1}
C {devices/lab_pin.sym} 5820 330 0 1 {name=l49s lab=sb2}
C {devices/lab_pin.sym} 5820 300 0 1 {name=l49b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 500 0 0 {name=MNS2C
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
C {devices/lab_pin.sym} 5820 470 0 1 {name=l50d lab=sb2}
C {devices/lab_pin.sym} 5780 500 0 0 {name=l50g lab=qb2}
C {devices/lab_pin.sym} 5820 530 0 1 {name=l50s lab=avss}
C {devices/lab_pin.sym} 5820 500 0 1 {name=l50b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -300 0 0 {name=MPO2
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
C {devices/lab_pin.sym} 6420 -270 0 1 {name=l51d lab=sel2}
C {devices/lab_pin.sym} 6380 -300 0 0 {name=l51g lab=sel2b}
C {devices/lab_pin.sym} 6420 -330 0 1 {name=l51s lab=avdd}
C {devices/lab_pin.sym} 6420 -300 0 1 {name=l51b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 100 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 6420 70 0 1 {name=l52d lab=sel2}
C {devices/lab_pin.sym} 6380 100 0 0 {name=l52g lab=sel2b}
C {devices/lab_pin.sym} 6420 130 0 1 {name=l52s lab=avss}
C {devices/lab_pin.sym} 6420 100 0 1 {name=l52b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -300 0 0 {name=MPS3A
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
C {devices/lab_pin.sym} 6720 -270 0 1 {name=l53d lab=sel3b}
C {devices/lab_pin.sym} 6680 -300 0 0 {name=l53g lab=connect}
C {devices/lab_pin.sym} 6720 -330 0 1 {name=l53s lab=avdd}
C {devices/lab_pin.sym} 6720 -300 0 1 {name=l53b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -300 0 0 {name=MPS3B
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
C {devices/lab_pin.sym} 6920 -270 0 1 {name=l54d lab=sel3b}
C {devices/lab_pin.sym} 6880 -300 0 0 {name=l54g lab=c1}
C {devices/lab_pin.sym} 6920 -330 0 1 {name=l54s lab=avdd}
C {devices/lab_pin.sym} 6920 -300 0 1 {name=l54b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 -300 0 0 {name=MPS3C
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
C {devices/lab_pin.sym} 7120 -270 0 1 {name=l55d lab=sel3b}
C {devices/lab_pin.sym} 7080 -300 0 0 {name=l55g lab=c2}
C {devices/lab_pin.sym} 7120 -330 0 1 {name=l55s lab=avdd}
C {devices/lab_pin.sym} 7120 -300 0 1 {name=l55b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 100 0 0 {name=MNS3A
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
C {devices/lab_pin.sym} 6720 70 0 1 {name=l56d lab=sel3b}
C {devices/lab_pin.sym} 6680 100 0 0 {name=l56g lab=connect}
C {devices/lab_pin.sym} 6720 130 0 1 {name=l56s lab=sa3}
C {devices/lab_pin.sym} 6720 100 0 1 {name=l56b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 300 0 0 {name=MNS3B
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
C {devices/lab_pin.sym} 6720 270 0 1 {name=l57d lab=sa3}
C {devices/lab_pin.sym} 6680 300 0 0 {name=l57g lab=c1}
C {devices/lab_pin.sym} 6720 330 0 1 {name=l57s lab=sb3}
C {devices/lab_pin.sym} 6720 300 0 1 {name=l57b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 500 0 0 {name=MNS3C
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
C {devices/lab_pin.sym} 6720 470 0 1 {name=l58d lab=sb3}
C {devices/lab_pin.sym} 6680 500 0 0 {name=l58g lab=c2}
C {devices/lab_pin.sym} 6720 530 0 1 {name=l58s lab=avss}
C {devices/lab_pin.sym} 6720 500 0 1 {name=l58b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -300 0 0 {name=MPO3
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
C {devices/lab_pin.sym} 7320 -270 0 1 {name=l59d lab=sel3}
C {devices/lab_pin.sym} 7280 -300 0 0 {name=l59g lab=sel3b}
C {devices/lab_pin.sym} 7320 -330 0 1 {name=l59s lab=avdd}
C {devices/lab_pin.sym} 7320 -300 0 1 {name=l59b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 100 0 0 {name=MNO3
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
C {devices/lab_pin.sym} 7320 70 0 1 {name=l60d lab=sel3}
C {devices/lab_pin.sym} 7280 100 0 0 {name=l60g lab=sel3b}
C {devices/lab_pin.sym} 7320 130 0 1 {name=l60s lab=avss}
C {devices/lab_pin.sym} 7320 100 0 1 {name=l60b lab=avss}
