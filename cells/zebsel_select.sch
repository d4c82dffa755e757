v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel done detector and select decode} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -430 0 0 {name=p1 lab=s0 sim_pinnumber=1}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=r0 sim_pinnumber=2}
C {devices/ipin.sym} -400 -370 0 0 {name=p3 lab=s1 sim_pinnumber=3}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=r1 sim_pinnumber=4}
C {devices/ipin.sym} -400 -310 0 0 {name=p5 lab=s2 sim_pinnumber=5}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=r2 sim_pinnumber=6}
C {devices/ipin.sym} -400 -250 0 0 {name=p7 lab=qb0 sim_pinnumber=7}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=qb1 sim_pinnumber=8}
C {devices/ipin.sym} -400 -190 0 0 {name=p9 lab=qb2 sim_pinnumber=9}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=sample sim_pinnumber=10}
C {devices/opin.sym} -400 -130 0 0 {name=p11 lab=connect sim_pinnumber=11}
C {devices/opin.sym} -400 -100 0 0 {name=p12 lab=connectb sim_pinnumber=12}
C {devices/opin.sym} -400 -70 0 0 {name=p13 lab=sel0 sim_pinnumber=13}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=sel0b sim_pinnumber=14}
C {devices/opin.sym} -400 -10 0 0 {name=p15 lab=sel1 sim_pinnumber=15}
C {devices/opin.sym} -400 20 0 0 {name=p16 lab=sel1b sim_pinnumber=16}
C {devices/opin.sym} -400 50 0 0 {name=p17 lab=sel2 sim_pinnumber=17}
C {devices/opin.sym} -400 80 0 0 {name=p18 lab=sel2b sim_pinnumber=18}
C {devices/opin.sym} -400 110 0 0 {name=p19 lab=sel3 sim_pinnumber=19}
C {devices/opin.sym} -400 140 0 0 {name=p20 lab=sel3b sim_pinnumber=20}
C {devices/iopin.sym} -400 170 0 0 {name=p21 lab=avdd sim_pinnumber=21}
C {devices/iopin.sym} -400 200 0 0 {name=p22 lab=avss sim_pinnumber=22}
T {A latch output qb settles one gate after its StrongARM decides and c one gate later. The done path reaches the decode gates four gates after the last decision, so no select closes on a stale quarter.} -400 -620 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l7d lab=pd0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l7g lab=s0}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l7s lab=avdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l7b lab=avdd}
T {NOR2, series PMOS} 990 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPD0B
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
C {devices/lab_pin.sym} 920 -70 0 1 {name=l8d lab=nd0}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l8g lab=r0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l8s lab=pd0}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l8b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MND0A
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l9d lab=nd0}
C {devices/lab_pin.sym} 880 100 0 0 {name=l9g lab=s0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9s lab=avss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l9b lab=avss}
T {either output high ends the wait} 990 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MND0B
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
C {devices/lab_pin.sym} 1120 70 0 1 {name=l10d lab=nd0}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10g lab=r0}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l10s lab=avss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l10b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPD1A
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l11d lab=pd1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l11g lab=s1}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l11s lab=avdd}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l11b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MPD1B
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
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l12d lab=nd1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l12g lab=r1}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l12s lab=pd1}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l12b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MND1A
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l13d lab=nd1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l13g lab=s1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l13s lab=avss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l13b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MND1B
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
C {devices/lab_pin.sym} 1620 70 0 1 {name=l14d lab=nd1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l14g lab=r1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l14s lab=avss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l14b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MPD2A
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
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l15d lab=pd2}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l15g lab=s2}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l15s lab=avdd}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l15b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MPD2B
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
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l16d lab=nd2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l16g lab=r2}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l16s lab=pd2}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l16b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MND2A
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l17d lab=nd2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l17g lab=s2}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l17s lab=avss}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l17b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MND2B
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
C {devices/lab_pin.sym} 2120 70 0 1 {name=l18d lab=nd2}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l18g lab=r2}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l18s lab=avss}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l18b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l19d lab=da}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l19g lab=nd0}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l19s lab=avdd}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l19b lab=avdd}
T {NOR3, series PMOS six times the NMOS width} 2490 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l20d lab=db}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l20g lab=nd1}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l20s lab=da}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l20b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=MPA3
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
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l21d lab=done}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l21g lab=nd2}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l21s lab=db}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l21b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MNA1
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l22d lab=done}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l22g lab=nd0}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l22s lab=avss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l22b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MNA2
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
C {devices/lab_pin.sym} 2620 70 0 1 {name=l23d lab=done}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l23g lab=nd1}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l23s lab=avss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l23b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=MNA3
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
C {devices/lab_pin.sym} 2820 70 0 1 {name=l24d lab=done}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l24g lab=nd2}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l24s lab=avss}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l24b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MPL1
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
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l25d lab=la}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l25g lab=done}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l25s lab=avdd}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l25b lab=avdd}
T {NOR latch: set by done, cleared by sample} 3290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -100 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l26d lab=held_b}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l26g lab=latched}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l26s lab=la}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l26b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=MNL1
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
C {devices/lab_pin.sym} 3220 70 0 1 {name=l27d lab=held_b}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l27g lab=done}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l27s lab=avss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l27b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 100 0 0 {name=MNL2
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
C {devices/lab_pin.sym} 3420 70 0 1 {name=l28d lab=held_b}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l28g lab=latched}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l28s lab=avss}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l28b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MPL3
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
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l29d lab=lb}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l29g lab=sample}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l29s lab=avdd}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l29b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -100 0 0 {name=MPL4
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
C {devices/lab_pin.sym} 3720 -70 0 1 {name=l30d lab=latched}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l30g lab=held_b}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l30s lab=lb}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l30b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 100 0 0 {name=MNL3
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
C {devices/lab_pin.sym} 3720 70 0 1 {name=l31d lab=latched}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l31g lab=sample}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l31s lab=avss}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l31b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 100 0 0 {name=MNL4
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
C {devices/lab_pin.sym} 3920 70 0 1 {name=l32d lab=latched}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l32g lab=held_b}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l32s lab=avss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l32b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=MPH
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
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l33d lab=held}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l33g lab=held_b}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l33s lab=avdd}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l33b lab=avdd}
T {drives the four decode gates and the connect buffers} 4290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -100 0 0 {name=MNH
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
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l34d lab=held}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l34g lab=held_b}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l34s lab=avss}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l34b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l35d lab=connectb}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l35g lab=held}
C {devices/lab_pin.sym} 4520 -330 0 1 {name=l35s lab=avdd}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l35b lab=avdd}
T {drives three fine equalizers and 30 fF of wire} 4590 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -100 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l36d lab=connectb}
C {devices/lab_pin.sym} 4480 -100 0 0 {name=l36g lab=held}
C {devices/lab_pin.sym} 4520 -70 0 1 {name=l36s lab=avss}
C {devices/lab_pin.sym} 4520 -100 0 1 {name=l36b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -300 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l37d lab=connect}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l37g lab=connectb}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l37s lab=avdd}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l37b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -100 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l38d lab=connect}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l38g lab=connectb}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l38s lab=avss}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l38b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -300 0 0 {name=MPS0A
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
C {devices/lab_pin.sym} 5320 -270 0 1 {name=l39d lab=sel0b}
C {devices/lab_pin.sym} 5280 -300 0 0 {name=l39g lab=held}
C {devices/lab_pin.sym} 5320 -330 0 1 {name=l39s lab=avdd}
C {devices/lab_pin.sym} 5320 -300 0 1 {name=l39b lab=avdd}
T {parallel pull-up} 5390 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -300 0 0 {name=MPS0B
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
C {devices/lab_pin.sym} 5520 -270 0 1 {name=l40d lab=sel0b}
C {devices/lab_pin.sym} 5480 -300 0 0 {name=l40g lab=qb1}
C {devices/lab_pin.sym} 5520 -330 0 1 {name=l40s lab=avdd}
C {devices/lab_pin.sym} 5520 -300 0 1 {name=l40b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -300 0 0 {name=MPS0C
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
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l41d lab=sel0b}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l41g lab=qb0}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l41s lab=avdd}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l41b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 100 0 0 {name=MNS0A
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
C {devices/lab_pin.sym} 5320 70 0 1 {name=l42d lab=sel0b}
C {devices/lab_pin.sym} 5280 100 0 0 {name=l42g lab=held}
C {devices/lab_pin.sym} 5320 130 0 1 {name=l42s lab=sa0}
C {devices/lab_pin.sym} 5320 100 0 1 {name=l42b lab=avss}
T {NAND3, series NMOS} 5390 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 300 0 0 {name=MNS0B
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
C {devices/lab_pin.sym} 5320 270 0 1 {name=l43d lab=sa0}
C {devices/lab_pin.sym} 5280 300 0 0 {name=l43g lab=qb1}
C {devices/lab_pin.sym} 5320 330 0 1 {name=l43s lab=sb0}
C {devices/lab_pin.sym} 5320 300 0 1 {name=l43b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 500 0 0 {name=MNS0C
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
C {devices/lab_pin.sym} 5320 470 0 1 {name=l44d lab=sb0}
C {devices/lab_pin.sym} 5280 500 0 0 {name=l44g lab=qb0}
C {devices/lab_pin.sym} 5320 530 0 1 {name=l44s lab=avss}
C {devices/lab_pin.sym} 5320 500 0 1 {name=l44b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -300 0 0 {name=MPO0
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
C {devices/lab_pin.sym} 5920 -270 0 1 {name=l45d lab=sel0}
C {devices/lab_pin.sym} 5880 -300 0 0 {name=l45g lab=sel0b}
C {devices/lab_pin.sym} 5920 -330 0 1 {name=l45s lab=avdd}
C {devices/lab_pin.sym} 5920 -300 0 1 {name=l45b lab=avdd}
T {drives three 4 um gates and 30 fF} 5990 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 100 0 0 {name=MNO0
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
C {devices/lab_pin.sym} 5920 70 0 1 {name=l46d lab=sel0}
C {devices/lab_pin.sym} 5880 100 0 0 {name=l46g lab=sel0b}
C {devices/lab_pin.sym} 5920 130 0 1 {name=l46s lab=avss}
C {devices/lab_pin.sym} 5920 100 0 1 {name=l46b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -300 0 0 {name=MPS1A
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
C {devices/lab_pin.sym} 6220 -270 0 1 {name=l47d lab=sel1b}
C {devices/lab_pin.sym} 6180 -300 0 0 {name=l47g lab=held}
C {devices/lab_pin.sym} 6220 -330 0 1 {name=l47s lab=avdd}
C {devices/lab_pin.sym} 6220 -300 0 1 {name=l47b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -300 0 0 {name=MPS1B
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
C {devices/lab_pin.sym} 6420 -270 0 1 {name=l48d lab=sel1b}
C {devices/lab_pin.sym} 6380 -300 0 0 {name=l48g lab=qb1}
C {devices/lab_pin.sym} 6420 -330 0 1 {name=l48s lab=avdd}
C {devices/lab_pin.sym} 6420 -300 0 1 {name=l48b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 -300 0 0 {name=MPS1C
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
C {devices/lab_pin.sym} 6620 -270 0 1 {name=l49d lab=sel1b}
C {devices/lab_pin.sym} 6580 -300 0 0 {name=l49g lab=c0}
C {devices/lab_pin.sym} 6620 -330 0 1 {name=l49s lab=avdd}
C {devices/lab_pin.sym} 6620 -300 0 1 {name=l49b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 100 0 0 {name=MNS1A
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
C {devices/lab_pin.sym} 6220 70 0 1 {name=l50d lab=sel1b}
C {devices/lab_pin.sym} 6180 100 0 0 {name=l50g lab=held}
C {devices/lab_pin.sym} 6220 130 0 1 {name=l50s lab=sa1}
C {devices/lab_pin.sym} 6220 100 0 1 {name=l50b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 300 0 0 {name=MNS1B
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
C {devices/lab_pin.sym} 6220 270 0 1 {name=l51d lab=sa1}
C {devices/lab_pin.sym} 6180 300 0 0 {name=l51g lab=qb1}
C {devices/lab_pin.sym} 6220 330 0 1 {name=l51s lab=sb1}
C {devices/lab_pin.sym} 6220 300 0 1 {name=l51b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 500 0 0 {name=MNS1C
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
C {devices/lab_pin.sym} 6220 470 0 1 {name=l52d lab=sb1}
C {devices/lab_pin.sym} 6180 500 0 0 {name=l52g lab=c0}
C {devices/lab_pin.sym} 6220 530 0 1 {name=l52s lab=avss}
C {devices/lab_pin.sym} 6220 500 0 1 {name=l52b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -300 0 0 {name=MPO1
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
C {devices/lab_pin.sym} 6820 -270 0 1 {name=l53d lab=sel1}
C {devices/lab_pin.sym} 6780 -300 0 0 {name=l53g lab=sel1b}
C {devices/lab_pin.sym} 6820 -330 0 1 {name=l53s lab=avdd}
C {devices/lab_pin.sym} 6820 -300 0 1 {name=l53b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 100 0 0 {name=MNO1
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
C {devices/lab_pin.sym} 6820 70 0 1 {name=l54d lab=sel1}
C {devices/lab_pin.sym} 6780 100 0 0 {name=l54g lab=sel1b}
C {devices/lab_pin.sym} 6820 130 0 1 {name=l54s lab=avss}
C {devices/lab_pin.sym} 6820 100 0 1 {name=l54b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 -300 0 0 {name=MPS2A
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
C {devices/lab_pin.sym} 7120 -270 0 1 {name=l55d lab=sel2b}
C {devices/lab_pin.sym} 7080 -300 0 0 {name=l55g lab=held}
C {devices/lab_pin.sym} 7120 -330 0 1 {name=l55s lab=avdd}
C {devices/lab_pin.sym} 7120 -300 0 1 {name=l55b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -300 0 0 {name=MPS2B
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
C {devices/lab_pin.sym} 7320 -270 0 1 {name=l56d lab=sel2b}
C {devices/lab_pin.sym} 7280 -300 0 0 {name=l56g lab=c1}
C {devices/lab_pin.sym} 7320 -330 0 1 {name=l56s lab=avdd}
C {devices/lab_pin.sym} 7320 -300 0 1 {name=l56b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7500 -300 0 0 {name=MPS2C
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
C {devices/lab_pin.sym} 7520 -270 0 1 {name=l57d lab=sel2b}
C {devices/lab_pin.sym} 7480 -300 0 0 {name=l57g lab=qb2}
C {devices/lab_pin.sym} 7520 -330 0 1 {name=l57s lab=avdd}
C {devices/lab_pin.sym} 7520 -300 0 1 {name=l57b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 100 0 0 {name=MNS2A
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
C {devices/lab_pin.sym} 7120 70 0 1 {name=l58d lab=sel2b}
C {devices/lab_pin.sym} 7080 100 0 0 {name=l58g lab=held}
C {devices/lab_pin.sym} 7120 130 0 1 {name=l58s lab=sa2}
C {devices/lab_pin.sym} 7120 100 0 1 {name=l58b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 300 0 0 {name=MNS2B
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
C {devices/lab_pin.sym} 7120 270 0 1 {name=l59d lab=sa2}
C {devices/lab_pin.sym} 7080 300 0 0 {name=l59g lab=c1}
C {devices/lab_pin.sym} 7120 330 0 1 {name=l59s lab=sb2}
C {devices/lab_pin.sym} 7120 300 0 1 {name=l59b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 500 0 0 {name=MNS2C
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
C {devices/lab_pin.sym} 7120 470 0 1 {name=l60d lab=sb2}
C {devices/lab_pin.sym} 7080 500 0 0 {name=l60g lab=qb2}
C {devices/lab_pin.sym} 7120 530 0 1 {name=l60s lab=avss}
C {devices/lab_pin.sym} 7120 500 0 1 {name=l60b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -300 0 0 {name=MPO2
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
C {devices/lab_pin.sym} 7720 -270 0 1 {name=l61d lab=sel2}
C {devices/lab_pin.sym} 7680 -300 0 0 {name=l61g lab=sel2b}
C {devices/lab_pin.sym} 7720 -330 0 1 {name=l61s lab=avdd}
C {devices/lab_pin.sym} 7720 -300 0 1 {name=l61b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 100 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 7720 70 0 1 {name=l62d lab=sel2}
C {devices/lab_pin.sym} 7680 100 0 0 {name=l62g lab=sel2b}
C {devices/lab_pin.sym} 7720 130 0 1 {name=l62s lab=avss}
C {devices/lab_pin.sym} 7720 100 0 1 {name=l62b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -300 0 0 {name=MPS3A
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
C {devices/lab_pin.sym} 8020 -270 0 1 {name=l63d lab=sel3b}
C {devices/lab_pin.sym} 7980 -300 0 0 {name=l63g lab=held}
C {devices/lab_pin.sym} 8020 -330 0 1 {name=l63s lab=avdd}
C {devices/lab_pin.sym} 8020 -300 0 1 {name=l63b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 8200 -300 0 0 {name=MPS3B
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
C {devices/lab_pin.sym} 8220 -270 0 1 {name=l64d lab=sel3b}
C {devices/lab_pin.sym} 8180 -300 0 0 {name=l64g lab=c1}
C {devices/lab_pin.sym} 8220 -330 0 1 {name=l64s lab=avdd}
C {devices/lab_pin.sym} 8220 -300 0 1 {name=l64b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -300 0 0 {name=MPS3C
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
C {devices/lab_pin.sym} 8420 -270 0 1 {name=l65d lab=sel3b}
C {devices/lab_pin.sym} 8380 -300 0 0 {name=l65g lab=c2}
C {devices/lab_pin.sym} 8420 -330 0 1 {name=l65s lab=avdd}
C {devices/lab_pin.sym} 8420 -300 0 1 {name=l65b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 100 0 0 {name=MNS3A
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
C {devices/lab_pin.sym} 8020 70 0 1 {name=l66d lab=sel3b}
C {devices/lab_pin.sym} 7980 100 0 0 {name=l66g lab=held}
C {devices/lab_pin.sym} 8020 130 0 1 {name=l66s lab=sa3}
C {devices/lab_pin.sym} 8020 100 0 1 {name=l66b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 300 0 0 {name=MNS3B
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
C {devices/lab_pin.sym} 8020 270 0 1 {name=l67d lab=sa3}
C {devices/lab_pin.sym} 7980 300 0 0 {name=l67g lab=c1}
C {devices/lab_pin.sym} 8020 330 0 1 {name=l67s lab=sb3}
C {devices/lab_pin.sym} 8020 300 0 1 {name=l67b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 500 0 0 {name=MNS3C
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
C {devices/lab_pin.sym} 8020 470 0 1 {name=l68d lab=sb3}
C {devices/lab_pin.sym} 7980 500 0 0 {name=l68g lab=c2}
C {devices/lab_pin.sym} 8020 530 0 1 {name=l68s lab=avss}
C {devices/lab_pin.sym} 8020 500 0 1 {name=l68b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 8600 -300 0 0 {name=MPO3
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
C {devices/lab_pin.sym} 8620 -270 0 1 {name=l69d lab=sel3}
C {devices/lab_pin.sym} 8580 -300 0 0 {name=l69g lab=sel3b}
C {devices/lab_pin.sym} 8620 -330 0 1 {name=l69s lab=avdd}
C {devices/lab_pin.sym} 8620 -300 0 1 {name=l69b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8600 100 0 0 {name=MNO3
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
C {devices/lab_pin.sym} 8620 70 0 1 {name=l70d lab=sel3}
C {devices/lab_pin.sym} 8580 100 0 0 {name=l70g lab=sel3b}
C {devices/lab_pin.sym} 8620 130 0 1 {name=l70s lab=avss}
C {devices/lab_pin.sym} 8620 100 0 1 {name=l70b lab=avss}
