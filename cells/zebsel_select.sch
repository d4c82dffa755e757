v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel quarter select} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -430 0 0 {name=p1 lab=set0 sim_pinnumber=1}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=reset0 sim_pinnumber=2}
C {devices/ipin.sym} -400 -370 0 0 {name=p3 lab=set1 sim_pinnumber=3}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=reset1 sim_pinnumber=4}
C {devices/ipin.sym} -400 -310 0 0 {name=p5 lab=set2 sim_pinnumber=5}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=reset2 sim_pinnumber=6}
C {devices/opin.sym} -400 -250 0 0 {name=p7 lab=connect sim_pinnumber=7}
C {devices/opin.sym} -400 -220 0 0 {name=p8 lab=connectb sim_pinnumber=8}
C {devices/opin.sym} -400 -190 0 0 {name=p9 lab=sel0 sim_pinnumber=9}
C {devices/opin.sym} -400 -160 0 0 {name=p10 lab=sel0b sim_pinnumber=10}
C {devices/opin.sym} -400 -130 0 0 {name=p11 lab=sel1 sim_pinnumber=11}
C {devices/opin.sym} -400 -100 0 0 {name=p12 lab=sel1b sim_pinnumber=12}
C {devices/opin.sym} -400 -70 0 0 {name=p13 lab=sel2 sim_pinnumber=13}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=sel2b sim_pinnumber=14}
C {devices/opin.sym} -400 -10 0 0 {name=p15 lab=sel3 sim_pinnumber=15}
C {devices/opin.sym} -400 20 0 0 {name=p16 lab=sel3b sim_pinnumber=16}
C {devices/iopin.sym} -400 50 0 0 {name=p17 lab=avdd sim_pinnumber=17}
C {devices/iopin.sym} -400 80 0 0 {name=p18 lab=avss sim_pinnumber=18}
T {Each select is the AND of the two coarse StrongARM outputs that name its quarter. set and reset of one StrongARM are never high together and stay low until it decides, so at most one select closes, never on a stale quarter, and the coarse strobe, held to the end of C, keeps it closed.} -400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPS0A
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1d lab=pick0b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1g lab=reset1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1s lab=avdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1b lab=avdd}
T {NAND2, parallel pull-up} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPS0B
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
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2d lab=pick0b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2g lab=reset0}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2s lab=avdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l2b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNS0A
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l3d lab=pick0b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3g lab=reset1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3s lab=sn0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3b lab=avss}
T {series NMOS, the closing edge} 90 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNS0B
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l4d lab=sn0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4g lab=reset0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l4s lab=avss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPO0
l=0.5u
w=12u
ng=1
m=1
as=3.48e-12
ad=3.48e-12
ps=2.458e-05
pd=2.458e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l5d lab=sel0}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l5g lab=pick0b}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l5s lab=avdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l5b lab=avdd}
T {drives three 4 um gates and 30 fF} 590 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MNO0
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l6d lab=sel0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6g lab=pick0b}
C {devices/lab_pin.sym} 520 130 0 1 {name=l6s lab=avss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l6b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPN0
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
C {devices/lab_pin.sym} 820 -270 0 1 {name=l7d lab=sel0b}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l7g lab=sel0}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l7s lab=avdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l7b lab=avdd}
T {sel_b follows sel, so the dummies give back their charge just after the gates close; it drives three 1 um PMOS, six 2 um dummies and 30 fF} 890 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNN0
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
C {devices/lab_pin.sym} 820 70 0 1 {name=l8d lab=sel0b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l8g lab=sel0}
C {devices/lab_pin.sym} 820 130 0 1 {name=l8s lab=avss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPS1A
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l9d lab=pick1b}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l9g lab=reset1}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l9s lab=avdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l9b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPS1B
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l10d lab=pick1b}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l10g lab=set0}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l10s lab=avdd}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l10b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNS1A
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
C {devices/lab_pin.sym} 1220 70 0 1 {name=l11d lab=pick1b}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11g lab=reset1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11s lab=sn1}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l11b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNS1B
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l12d lab=sn1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l12g lab=set0}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l12s lab=avss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l12b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MPO1
l=0.5u
w=12u
ng=1
m=1
as=3.48e-12
ad=3.48e-12
ps=2.458e-05
pd=2.458e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l13d lab=sel1}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l13g lab=pick1b}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l13s lab=avdd}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l13b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MNO1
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
C {devices/lab_pin.sym} 1720 70 0 1 {name=l14d lab=sel1}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l14g lab=pick1b}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l14s lab=avss}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l14b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MPN1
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
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l15d lab=sel1b}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l15g lab=sel1}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l15s lab=avdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l15b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MNN1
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
C {devices/lab_pin.sym} 2020 70 0 1 {name=l16d lab=sel1b}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l16g lab=sel1}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l16s lab=avss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l16b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPS2A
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l17d lab=pick2b}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l17g lab=set1}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l17s lab=avdd}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l17b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MPS2B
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
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l18d lab=pick2b}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l18g lab=reset2}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l18s lab=avdd}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l18b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MNS2A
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l19d lab=pick2b}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l19g lab=set1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l19s lab=sn2}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l19b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNS2B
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
C {devices/lab_pin.sym} 2420 270 0 1 {name=l20d lab=sn2}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l20g lab=reset2}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l20s lab=avss}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l20b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MPO2
l=0.5u
w=12u
ng=1
m=1
as=3.48e-12
ad=3.48e-12
ps=2.458e-05
pd=2.458e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l21d lab=sel2}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l21g lab=pick2b}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l21s lab=avdd}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l21b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MNO2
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
C {devices/lab_pin.sym} 2920 70 0 1 {name=l22d lab=sel2}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l22g lab=pick2b}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l22s lab=avss}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l22b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MPN2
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
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l23d lab=sel2b}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l23g lab=sel2}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l23s lab=avdd}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l23b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=MNN2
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
C {devices/lab_pin.sym} 3220 70 0 1 {name=l24d lab=sel2b}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l24g lab=sel2}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l24s lab=avss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l24b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -300 0 0 {name=MPS3A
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
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l25d lab=pick3b}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l25g lab=set1}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l25s lab=avdd}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l25b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -300 0 0 {name=MPS3B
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
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l26d lab=pick3b}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l26g lab=set2}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l26s lab=avdd}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l26b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=MNS3A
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
C {devices/lab_pin.sym} 3620 70 0 1 {name=l27d lab=pick3b}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l27g lab=set1}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l27s lab=sn3}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l27b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=MNS3B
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
C {devices/lab_pin.sym} 3620 270 0 1 {name=l28d lab=sn3}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l28g lab=set2}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l28s lab=avss}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l28b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -300 0 0 {name=MPO3
l=0.5u
w=12u
ng=1
m=1
as=3.48e-12
ad=3.48e-12
ps=2.458e-05
pd=2.458e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4120 -270 0 1 {name=l29d lab=sel3}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l29g lab=pick3b}
C {devices/lab_pin.sym} 4120 -330 0 1 {name=l29s lab=avdd}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l29b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 100 0 0 {name=MNO3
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
C {devices/lab_pin.sym} 4120 70 0 1 {name=l30d lab=sel3}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l30g lab=pick3b}
C {devices/lab_pin.sym} 4120 130 0 1 {name=l30s lab=avss}
C {devices/lab_pin.sym} 4120 100 0 1 {name=l30b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -300 0 0 {name=MPN3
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
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l31d lab=sel3b}
C {devices/lab_pin.sym} 4380 -300 0 0 {name=l31g lab=sel3}
C {devices/lab_pin.sym} 4420 -330 0 1 {name=l31s lab=avdd}
C {devices/lab_pin.sym} 4420 -300 0 1 {name=l31b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 100 0 0 {name=MNN3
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
C {devices/lab_pin.sym} 4420 70 0 1 {name=l32d lab=sel3b}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l32g lab=sel3}
C {devices/lab_pin.sym} 4420 130 0 1 {name=l32s lab=avss}
C {devices/lab_pin.sym} 4420 100 0 1 {name=l32b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -300 0 0 {name=MPC0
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
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l33d lab=connect}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l33g lab=pick0b}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l33s lab=avdd}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l33b lab=avdd}
T {NAND4: connect rises with any select} 4890 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -300 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l34d lab=connect}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l34g lab=pick1b}
C {devices/lab_pin.sym} 5020 -330 0 1 {name=l34s lab=avdd}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l34b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -300 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 5220 -270 0 1 {name=l35d lab=connect}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l35g lab=pick2b}
C {devices/lab_pin.sym} 5220 -330 0 1 {name=l35s lab=avdd}
C {devices/lab_pin.sym} 5220 -300 0 1 {name=l35b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -300 0 0 {name=MPC3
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
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l36d lab=connect}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l36g lab=pick3b}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l36s lab=avdd}
C {devices/lab_pin.sym} 5420 -300 0 1 {name=l36b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 100 0 0 {name=MNC0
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
C {devices/lab_pin.sym} 4820 70 0 1 {name=l37d lab=connect}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l37g lab=pick0b}
C {devices/lab_pin.sym} 4820 130 0 1 {name=l37s lab=nc0}
C {devices/lab_pin.sym} 4820 100 0 1 {name=l37b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 300 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 4820 270 0 1 {name=l38d lab=nc0}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l38g lab=pick1b}
C {devices/lab_pin.sym} 4820 330 0 1 {name=l38s lab=nc1}
C {devices/lab_pin.sym} 4820 300 0 1 {name=l38b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 500 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 4820 470 0 1 {name=l39d lab=nc1}
C {devices/lab_pin.sym} 4780 500 0 0 {name=l39g lab=pick2b}
C {devices/lab_pin.sym} 4820 530 0 1 {name=l39s lab=nc2}
C {devices/lab_pin.sym} 4820 500 0 1 {name=l39b lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 700 0 0 {name=MNC3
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
C {devices/lab_pin.sym} 4820 670 0 1 {name=l40d lab=nc2}
C {devices/lab_pin.sym} 4780 700 0 0 {name=l40g lab=pick3b}
C {devices/lab_pin.sym} 4820 730 0 1 {name=l40s lab=avss}
C {devices/lab_pin.sym} 4820 700 0 1 {name=l40b lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -300 0 0 {name=MPB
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
C {devices/lab_pin.sym} 5820 -270 0 1 {name=l41d lab=connectb}
C {devices/lab_pin.sym} 5780 -300 0 0 {name=l41g lab=connect}
C {devices/lab_pin.sym} 5820 -330 0 1 {name=l41s lab=avdd}
C {devices/lab_pin.sym} 5820 -300 0 1 {name=l41b lab=avdd}
T {drives three fine equalizers and 30 fF of wire} 5890 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 100 0 0 {name=MNB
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
C {devices/lab_pin.sym} 5820 70 0 1 {name=l42d lab=connectb}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l42g lab=connect}
C {devices/lab_pin.sym} 5820 130 0 1 {name=l42s lab=avss}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l42b lab=avss}
