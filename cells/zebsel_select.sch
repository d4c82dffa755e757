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
T {Connect rises only after every coarse latch output has followed its StrongARM, and two gate delays later than the complements c0..c2, so no select sees a stale quarter.} -400 -620 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l7d lab=pu0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l7g lab=s0}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l7s lab=avdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l7b lab=avdd}
T {AOI22 pull-up, s or c in series with r or qb} 990 -320 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l8d lab=pu0}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l8g lab=c0}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l8s lab=avdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPD0C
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
C {devices/lab_pin.sym} 920 -70 0 1 {name=l9d lab=nd0}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l9g lab=r0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l9s lab=pu0}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l9b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MPD0D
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
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l10d lab=nd0}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l10g lab=qb0}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l10s lab=pu0}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l10b lab=avdd}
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l11d lab=nd0}
C {devices/lab_pin.sym} 880 100 0 0 {name=l11g lab=s0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l11s lab=ns0}
C {devices/lab_pin.sym} 920 100 0 1 {name=l11b lab=avss}
T {decided high and latched high} 990 80 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l12d lab=ns0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l12g lab=c0}
C {devices/lab_pin.sym} 920 330 0 1 {name=l12s lab=avss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l12b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MND0C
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
C {devices/lab_pin.sym} 1120 70 0 1 {name=l13d lab=nd0}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l13g lab=r0}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l13s lab=nr0}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l13b lab=avss}
T {decided low and latched low} 1190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MND0D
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
C {devices/lab_pin.sym} 1120 270 0 1 {name=l14d lab=nr0}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l14g lab=qb0}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l14s lab=avss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l14b lab=avss}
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l15d lab=pu1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l15g lab=s1}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l15s lab=avdd}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l15b lab=avdd}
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
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l16d lab=pu1}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l16g lab=c1}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l16s lab=avdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l16b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MPD1C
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
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l17d lab=nd1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l17g lab=r1}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l17s lab=pu1}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l17b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MPD1D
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
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l18d lab=nd1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l18g lab=qb1}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l18s lab=pu1}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l18b lab=avdd}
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l19d lab=nd1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l19g lab=s1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l19s lab=ns1}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l19b lab=avss}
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=l20d lab=ns1}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l20g lab=c1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l20s lab=avss}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l20b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MND1C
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
C {devices/lab_pin.sym} 1620 70 0 1 {name=l21d lab=nd1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l21g lab=r1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l21s lab=nr1}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l21b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MND1D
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
C {devices/lab_pin.sym} 1620 270 0 1 {name=l22d lab=nr1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l22g lab=qb1}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l22s lab=avss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l22b lab=avss}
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
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l23d lab=pu2}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l23g lab=s2}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l23s lab=avdd}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l23b lab=avdd}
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
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l24d lab=pu2}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l24g lab=c2}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l24s lab=avdd}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l24b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MPD2C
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
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l25d lab=nd2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l25g lab=r2}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l25s lab=pu2}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l25b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MPD2D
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
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l26d lab=nd2}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l26g lab=qb2}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l26s lab=pu2}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l26b lab=avdd}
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l27d lab=nd2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l27g lab=s2}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l27s lab=ns2}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l27b lab=avss}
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
C {devices/lab_pin.sym} 1920 270 0 1 {name=l28d lab=ns2}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l28g lab=c2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l28s lab=avss}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l28b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MND2C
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
C {devices/lab_pin.sym} 2120 70 0 1 {name=l29d lab=nd2}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l29g lab=r2}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l29s lab=nr2}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l29b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MND2D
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
C {devices/lab_pin.sym} 2120 270 0 1 {name=l30d lab=nr2}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l30g lab=qb2}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l30s lab=avss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l30b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l31d lab=da}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l31g lab=nd0}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l31s lab=avdd}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l31b lab=avdd}
T {NOR3, series PMOS twice the NMOS width} 2490 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l32d lab=db}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l32g lab=nd1}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l32s lab=da}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l32b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=MPA3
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
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l33d lab=done}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l33g lab=nd2}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l33s lab=db}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l33b lab=avdd}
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l34d lab=done}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l34g lab=nd0}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l34s lab=avss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l34b lab=avss}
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
C {devices/lab_pin.sym} 2620 70 0 1 {name=l35d lab=done}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l35g lab=nd1}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l35s lab=avss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l35b lab=avss}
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
C {devices/lab_pin.sym} 2820 70 0 1 {name=l36d lab=done}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l36g lab=nd2}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l36s lab=avss}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l36b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MPL1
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
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l37d lab=la}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l37g lab=done}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l37s lab=avdd}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l37b lab=avdd}
T {NOR latch: set by done, cleared by sample} 3290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -100 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l38d lab=held_b}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l38g lab=held}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l38s lab=la}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l38b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=MNL1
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
C {devices/lab_pin.sym} 3220 70 0 1 {name=l39d lab=held_b}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l39g lab=done}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l39s lab=avss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l39b lab=avss}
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
C {devices/lab_pin.sym} 3420 70 0 1 {name=l40d lab=held_b}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l40g lab=held}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l40s lab=avss}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l40b lab=avss}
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
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l41d lab=lb}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l41g lab=sample}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l41s lab=avdd}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l41b lab=avdd}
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
C {devices/lab_pin.sym} 3720 -70 0 1 {name=l42d lab=held}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l42g lab=held_b}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l42s lab=lb}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l42b lab=avdd}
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
C {devices/lab_pin.sym} 3720 70 0 1 {name=l43d lab=held}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l43g lab=sample}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l43s lab=avss}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l43b lab=avss}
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
C {devices/lab_pin.sym} 3920 70 0 1 {name=l44d lab=held}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l44g lab=held_b}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l44s lab=avss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l44b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l45d lab=connectb}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l45g lab=held}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l45s lab=avdd}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l45b lab=avdd}
T {drives three fine equalizers and 30 fF of wire} 4290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -100 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l46d lab=connectb}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l46g lab=held}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l46s lab=avss}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l46b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l47d lab=connect}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l47g lab=connectb}
C {devices/lab_pin.sym} 4520 -330 0 1 {name=l47s lab=avdd}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l47b lab=avdd}
T {drives four decode gates, three equalizers and 30 fF} 4590 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -100 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l48d lab=connect}
C {devices/lab_pin.sym} 4480 -100 0 0 {name=l48g lab=connectb}
C {devices/lab_pin.sym} 4520 -70 0 1 {name=l48s lab=avss}
C {devices/lab_pin.sym} 4520 -100 0 1 {name=l48b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -300 0 0 {name=MPS0A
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
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l49d lab=sel0b}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l49g lab=connect}
C {devices/lab_pin.sym} 5020 -330 0 1 {name=l49s lab=avdd}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l49b lab=avdd}
T {parallel pull-up} 5090 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -300 0 0 {name=MPS0B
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
C {devices/lab_pin.sym} 5220 -270 0 1 {name=l50d lab=sel0b}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l50g lab=qb1}
C {devices/lab_pin.sym} 5220 -330 0 1 {name=l50s lab=avdd}
C {devices/lab_pin.sym} 5220 -300 0 1 {name=l50b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -300 0 0 {name=MPS0C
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
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l51d lab=sel0b}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l51g lab=qb0}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l51s lab=avdd}
C {devices/lab_pin.sym} 5420 -300 0 1 {name=l51b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 100 0 0 {name=MNS0A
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
C {devices/lab_pin.sym} 5020 70 0 1 {name=l52d lab=sel0b}
C {devices/lab_pin.sym} 4980 100 0 0 {name=l52g lab=connect}
C {devices/lab_pin.sym} 5020 130 0 1 {name=l52s lab=sa0}
C {devices/lab_pin.sym} 5020 100 0 1 {name=l52b lab=avss}
T {NAND3, series NMOS} 5090 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 300 0 0 {name=MNS0B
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
C {devices/lab_pin.sym} 5020 270 0 1 {name=l53d lab=sa0}
C {devices/lab_pin.sym} 4980 300 0 0 {name=l53g lab=qb1}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l53s lab=sb0}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l53b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 500 0 0 {name=MNS0C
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
C {devices/lab_pin.sym} 5020 470 0 1 {name=l54d lab=sb0}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l54g lab=qb0}
C {devices/lab_pin.sym} 5020 530 0 1 {name=l54s lab=avss}
C {devices/lab_pin.sym} 5020 500 0 1 {name=l54b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -300 0 0 {name=MPO0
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
C {devices/lab_pin.sym} 5620 -270 0 1 {name=l55d lab=sel0}
C {devices/lab_pin.sym} 5580 -300 0 0 {name=l55g lab=sel0b}
C {devices/lab_pin.sym} 5620 -330 0 1 {name=l55s lab=avdd}
C {devices/lab_pin.sym} 5620 -300 0 1 {name=l55b lab=avdd}
T {drives three 4 um gates and 30 fF} 5690 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 100 0 0 {name=MNO0
l=0.6u
w=1.5u
ng=1
m=1
as=4.35e-13
ad=4.35e-13
ps=3.58e-06
pd=3.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5620 70 0 1 {name=l56d lab=sel0}
C {devices/lab_pin.sym} 5580 100 0 0 {name=l56g lab=sel0b}
C {devices/lab_pin.sym} 5620 130 0 1 {name=l56s lab=avss}
C {devices/lab_pin.sym} 5620 100 0 1 {name=l56b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -300 0 0 {name=MPS1A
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
C {devices/lab_pin.sym} 5920 -270 0 1 {name=l57d lab=sel1b}
C {devices/lab_pin.sym} 5880 -300 0 0 {name=l57g lab=connect}
C {devices/lab_pin.sym} 5920 -330 0 1 {name=l57s lab=avdd}
C {devices/lab_pin.sym} 5920 -300 0 1 {name=l57b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -300 0 0 {name=MPS1B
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
C {devices/lab_pin.sym} 6120 -270 0 1 {name=l58d lab=sel1b}
C {devices/lab_pin.sym} 6080 -300 0 0 {name=l58g lab=qb1}
C {devices/lab_pin.sym} 6120 -330 0 1 {name=l58s lab=avdd}
C {devices/lab_pin.sym} 6120 -300 0 1 {name=l58b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -300 0 0 {name=MPS1C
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
C {devices/lab_pin.sym} 6320 -270 0 1 {name=l59d lab=sel1b}
C {devices/lab_pin.sym} 6280 -300 0 0 {name=l59g lab=c0}
C {devices/lab_pin.sym} 6320 -330 0 1 {name=l59s lab=avdd}
C {devices/lab_pin.sym} 6320 -300 0 1 {name=l59b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 100 0 0 {name=MNS1A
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
C {devices/lab_pin.sym} 5920 70 0 1 {name=l60d lab=sel1b}
C {devices/lab_pin.sym} 5880 100 0 0 {name=l60g lab=connect}
C {devices/lab_pin.sym} 5920 130 0 1 {name=l60s lab=sa1}
C {devices/lab_pin.sym} 5920 100 0 1 {name=l60b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 300 0 0 {name=MNS1B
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
C {devices/lab_pin.sym} 5920 270 0 1 {name=l61d lab=sa1}
C {devices/lab_pin.sym} 5880 300 0 0 {name=l61g lab=qb1}
C {devices/lab_pin.sym} 5920 330 0 1 {name=l61s lab=sb1}
C {devices/lab_pin.sym} 5920 300 0 1 {name=l61b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 500 0 0 {name=MNS1C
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
C {devices/lab_pin.sym} 5920 470 0 1 {name=l62d lab=sb1}
C {devices/lab_pin.sym} 5880 500 0 0 {name=l62g lab=c0}
C {devices/lab_pin.sym} 5920 530 0 1 {name=l62s lab=avss}
C {devices/lab_pin.sym} 5920 500 0 1 {name=l62b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -300 0 0 {name=MPO1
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
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l63d lab=sel1}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l63g lab=sel1b}
C {devices/lab_pin.sym} 6520 -330 0 1 {name=l63s lab=avdd}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l63b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 100 0 0 {name=MNO1
l=0.6u
w=1.5u
ng=1
m=1
as=4.35e-13
ad=4.35e-13
ps=3.58e-06
pd=3.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 6520 70 0 1 {name=l64d lab=sel1}
C {devices/lab_pin.sym} 6480 100 0 0 {name=l64g lab=sel1b}
C {devices/lab_pin.sym} 6520 130 0 1 {name=l64s lab=avss}
C {devices/lab_pin.sym} 6520 100 0 1 {name=l64b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -300 0 0 {name=MPS2A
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
C {devices/lab_pin.sym} 6820 -270 0 1 {name=l65d lab=sel2b}
C {devices/lab_pin.sym} 6780 -300 0 0 {name=l65g lab=connect}
C {devices/lab_pin.sym} 6820 -330 0 1 {name=l65s lab=avdd}
C {devices/lab_pin.sym} 6820 -300 0 1 {name=l65b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -300 0 0 {name=MPS2B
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
C {devices/lab_pin.sym} 7020 -270 0 1 {name=l66d lab=sel2b}
C {devices/lab_pin.sym} 6980 -300 0 0 {name=l66g lab=c1}
C {devices/lab_pin.sym} 7020 -330 0 1 {name=l66s lab=avdd}
C {devices/lab_pin.sym} 7020 -300 0 1 {name=l66b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -300 0 0 {name=MPS2C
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
C {devices/lab_pin.sym} 7220 -270 0 1 {name=l67d lab=sel2b}
C {devices/lab_pin.sym} 7180 -300 0 0 {name=l67g lab=qb2}
C {devices/lab_pin.sym} 7220 -330 0 1 {name=l67s lab=avdd}
C {devices/lab_pin.sym} 7220 -300 0 1 {name=l67b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 100 0 0 {name=MNS2A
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
C {devices/lab_pin.sym} 6820 70 0 1 {name=l68d lab=sel2b}
C {devices/lab_pin.sym} 6780 100 0 0 {name=l68g lab=connect}
C {devices/lab_pin.sym} 6820 130 0 1 {name=l68s lab=sa2}
C {devices/lab_pin.sym} 6820 100 0 1 {name=l68b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 300 0 0 {name=MNS2B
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
C {devices/lab_pin.sym} 6820 270 0 1 {name=l69d lab=sa2}
C {devices/lab_pin.sym} 6780 300 0 0 {name=l69g lab=c1}
C {devices/lab_pin.sym} 6820 330 0 1 {name=l69s lab=sb2}
C {devices/lab_pin.sym} 6820 300 0 1 {name=l69b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 500 0 0 {name=MNS2C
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
C {devices/lab_pin.sym} 6820 470 0 1 {name=l70d lab=sb2}
C {devices/lab_pin.sym} 6780 500 0 0 {name=l70g lab=qb2}
C {devices/lab_pin.sym} 6820 530 0 1 {name=l70s lab=avss}
C {devices/lab_pin.sym} 6820 500 0 1 {name=l70b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7400 -300 0 0 {name=MPO2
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
C {devices/lab_pin.sym} 7420 -270 0 1 {name=l71d lab=sel2}
C {devices/lab_pin.sym} 7380 -300 0 0 {name=l71g lab=sel2b}
C {devices/lab_pin.sym} 7420 -330 0 1 {name=l71s lab=avdd}
C {devices/lab_pin.sym} 7420 -300 0 1 {name=l71b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 100 0 0 {name=MNO2
l=0.6u
w=1.5u
ng=1
m=1
as=4.35e-13
ad=4.35e-13
ps=3.58e-06
pd=3.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 7420 70 0 1 {name=l72d lab=sel2}
C {devices/lab_pin.sym} 7380 100 0 0 {name=l72g lab=sel2b}
C {devices/lab_pin.sym} 7420 130 0 1 {name=l72s lab=avss}
C {devices/lab_pin.sym} 7420 100 0 1 {name=l72b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -300 0 0 {name=MPS3A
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
C {devices/lab_pin.sym} 7720 -270 0 1 {name=l73d lab=sel3b}
C {devices/lab_pin.sym} 7680 -300 0 0 {name=l73g lab=connect}
C {devices/lab_pin.sym} 7720 -330 0 1 {name=l73s lab=avdd}
C {devices/lab_pin.sym} 7720 -300 0 1 {name=l73b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 -300 0 0 {name=MPS3B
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
C {devices/lab_pin.sym} 7920 -270 0 1 {name=l74d lab=sel3b}
C {devices/lab_pin.sym} 7880 -300 0 0 {name=l74g lab=c1}
C {devices/lab_pin.sym} 7920 -330 0 1 {name=l74s lab=avdd}
C {devices/lab_pin.sym} 7920 -300 0 1 {name=l74b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 8100 -300 0 0 {name=MPS3C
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
C {devices/lab_pin.sym} 8120 -270 0 1 {name=l75d lab=sel3b}
C {devices/lab_pin.sym} 8080 -300 0 0 {name=l75g lab=c2}
C {devices/lab_pin.sym} 8120 -330 0 1 {name=l75s lab=avdd}
C {devices/lab_pin.sym} 8120 -300 0 1 {name=l75b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 100 0 0 {name=MNS3A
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
C {devices/lab_pin.sym} 7720 70 0 1 {name=l76d lab=sel3b}
C {devices/lab_pin.sym} 7680 100 0 0 {name=l76g lab=connect}
C {devices/lab_pin.sym} 7720 130 0 1 {name=l76s lab=sa3}
C {devices/lab_pin.sym} 7720 100 0 1 {name=l76b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 300 0 0 {name=MNS3B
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
C {devices/lab_pin.sym} 7720 270 0 1 {name=l77d lab=sa3}
C {devices/lab_pin.sym} 7680 300 0 0 {name=l77g lab=c1}
C {devices/lab_pin.sym} 7720 330 0 1 {name=l77s lab=sb3}
C {devices/lab_pin.sym} 7720 300 0 1 {name=l77b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 500 0 0 {name=MNS3C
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
C {devices/lab_pin.sym} 7720 470 0 1 {name=l78d lab=sb3}
C {devices/lab_pin.sym} 7680 500 0 0 {name=l78g lab=c2}
C {devices/lab_pin.sym} 7720 530 0 1 {name=l78s lab=avss}
C {devices/lab_pin.sym} 7720 500 0 1 {name=l78b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 8300 -300 0 0 {name=MPO3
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
C {devices/lab_pin.sym} 8320 -270 0 1 {name=l79d lab=sel3}
C {devices/lab_pin.sym} 8280 -300 0 0 {name=l79g lab=sel3b}
C {devices/lab_pin.sym} 8320 -330 0 1 {name=l79s lab=avdd}
C {devices/lab_pin.sym} 8320 -300 0 1 {name=l79b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 100 0 0 {name=MNO3
l=0.6u
w=1.5u
ng=1
m=1
as=4.35e-13
ad=4.35e-13
ps=3.58e-06
pd=3.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 8320 70 0 1 {name=l80d lab=sel3}
C {devices/lab_pin.sym} 8280 100 0 0 {name=l80g lab=sel3b}
C {devices/lab_pin.sym} 8320 130 0 1 {name=l80s lab=avss}
C {devices/lab_pin.sym} 8320 100 0 1 {name=l80b lab=avss}
