v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel quarter select} -200 -720 0 0 0.4 0.4 {}
N -200 -300 -120 -300 {lab=set0}
N -200 -240 -120 -240 {lab=reset0}
N -200 -180 -120 -180 {lab=set1}
N -200 -120 -120 -120 {lab=reset1}
N -200 -60 -120 -60 {lab=set2}
N -200 0 -120 0 {lab=reset2}
N 120 -280 120 -420 {lab=avdd}
N 120 -250 160 -250 {lab=avdd}
N 160 -250 160 -420 {lab=avdd}
N 420 -280 420 -420 {lab=avdd}
N 420 -250 460 -250 {lab=avdd}
N 460 -250 460 -420 {lab=avdd}
N 120 -220 120 -190 {lab=pick0b}
N 420 -220 420 -190 {lab=pick0b}
N 120 -190 420 -190 {lab=pick0b}
N 340 -250 380 -250 {lab=reset0}
N 120 -190 120 0 {lab=pick0b}
N 120 30 160 30 {lab=avss}
N 160 30 160 150 {lab=avss}
N 40 150 80 150 {lab=reset0}
N 120 150 160 150 {lab=avss}
N 160 150 160 500 {lab=avss}
N 120 60 120 120 {lab=sn0}
N 120 180 120 500 {lab=avss}
N 80 -250 80 30 {lab=reset1}
N 40 -110 80 -110 {lab=reset1}
N 720 -280 720 -420 {lab=avdd}
N 720 -250 760 -250 {lab=avdd}
N 760 -250 760 -420 {lab=avdd}
N 720 60 720 500 {lab=avss}
N 720 30 760 30 {lab=avss}
N 760 30 760 500 {lab=avss}
N 680 -250 680 30 {lab=pick0b}
N 720 -220 720 0 {lab=sel0}
N 120 -110 680 -110 {lab=pick0b}
N 1070 -280 1070 -420 {lab=avdd}
N 1070 -250 1110 -250 {lab=avdd}
N 1110 -250 1110 -420 {lab=avdd}
N 1070 60 1070 500 {lab=avss}
N 1070 30 1110 30 {lab=avss}
N 1110 30 1110 500 {lab=avss}
N 1030 -250 1030 30 {lab=sel0}
N 1070 -220 1070 0 {lab=sel0b}
N 720 -110 1030 -110 {lab=sel0}
N 900 -110 900 -40 {lab=sel0}
N 1070 -110 1180 -110 {lab=sel0b}
N 1520 -280 1520 -420 {lab=avdd}
N 1520 -250 1560 -250 {lab=avdd}
N 1560 -250 1560 -420 {lab=avdd}
N 1820 -280 1820 -420 {lab=avdd}
N 1820 -250 1860 -250 {lab=avdd}
N 1860 -250 1860 -420 {lab=avdd}
N 1520 -220 1520 -190 {lab=pick1b}
N 1820 -220 1820 -190 {lab=pick1b}
N 1520 -190 1820 -190 {lab=pick1b}
N 1740 -250 1780 -250 {lab=set0}
N 1520 -190 1520 0 {lab=pick1b}
N 1520 30 1560 30 {lab=avss}
N 1560 30 1560 150 {lab=avss}
N 1440 150 1480 150 {lab=set0}
N 1520 150 1560 150 {lab=avss}
N 1560 150 1560 500 {lab=avss}
N 1520 60 1520 120 {lab=sn1}
N 1520 180 1520 500 {lab=avss}
N 1480 -250 1480 30 {lab=reset1}
N 1440 -110 1480 -110 {lab=reset1}
N 2120 -280 2120 -420 {lab=avdd}
N 2120 -250 2160 -250 {lab=avdd}
N 2160 -250 2160 -420 {lab=avdd}
N 2120 60 2120 500 {lab=avss}
N 2120 30 2160 30 {lab=avss}
N 2160 30 2160 500 {lab=avss}
N 2080 -250 2080 30 {lab=pick1b}
N 2120 -220 2120 0 {lab=sel1}
N 1520 -110 2080 -110 {lab=pick1b}
N 2470 -280 2470 -420 {lab=avdd}
N 2470 -250 2510 -250 {lab=avdd}
N 2510 -250 2510 -420 {lab=avdd}
N 2470 60 2470 500 {lab=avss}
N 2470 30 2510 30 {lab=avss}
N 2510 30 2510 500 {lab=avss}
N 2430 -250 2430 30 {lab=sel1}
N 2470 -220 2470 0 {lab=sel1b}
N 2120 -110 2430 -110 {lab=sel1}
N 2300 -110 2300 -40 {lab=sel1}
N 2470 -110 2580 -110 {lab=sel1b}
N 2920 -280 2920 -420 {lab=avdd}
N 2920 -250 2960 -250 {lab=avdd}
N 2960 -250 2960 -420 {lab=avdd}
N 3220 -280 3220 -420 {lab=avdd}
N 3220 -250 3260 -250 {lab=avdd}
N 3260 -250 3260 -420 {lab=avdd}
N 2920 -220 2920 -190 {lab=pick2b}
N 3220 -220 3220 -190 {lab=pick2b}
N 2920 -190 3220 -190 {lab=pick2b}
N 3140 -250 3180 -250 {lab=reset2}
N 2920 -190 2920 0 {lab=pick2b}
N 2920 30 2960 30 {lab=avss}
N 2960 30 2960 150 {lab=avss}
N 2840 150 2880 150 {lab=reset2}
N 2920 150 2960 150 {lab=avss}
N 2960 150 2960 500 {lab=avss}
N 2920 60 2920 120 {lab=sn2}
N 2920 180 2920 500 {lab=avss}
N 2880 -250 2880 30 {lab=set1}
N 2840 -110 2880 -110 {lab=set1}
N 3520 -280 3520 -420 {lab=avdd}
N 3520 -250 3560 -250 {lab=avdd}
N 3560 -250 3560 -420 {lab=avdd}
N 3520 60 3520 500 {lab=avss}
N 3520 30 3560 30 {lab=avss}
N 3560 30 3560 500 {lab=avss}
N 3480 -250 3480 30 {lab=pick2b}
N 3520 -220 3520 0 {lab=sel2}
N 2920 -110 3480 -110 {lab=pick2b}
N 3870 -280 3870 -420 {lab=avdd}
N 3870 -250 3910 -250 {lab=avdd}
N 3910 -250 3910 -420 {lab=avdd}
N 3870 60 3870 500 {lab=avss}
N 3870 30 3910 30 {lab=avss}
N 3910 30 3910 500 {lab=avss}
N 3830 -250 3830 30 {lab=sel2}
N 3870 -220 3870 0 {lab=sel2b}
N 3520 -110 3830 -110 {lab=sel2}
N 3700 -110 3700 -40 {lab=sel2}
N 3870 -110 3980 -110 {lab=sel2b}
N 4320 -280 4320 -420 {lab=avdd}
N 4320 -250 4360 -250 {lab=avdd}
N 4360 -250 4360 -420 {lab=avdd}
N 4620 -280 4620 -420 {lab=avdd}
N 4620 -250 4660 -250 {lab=avdd}
N 4660 -250 4660 -420 {lab=avdd}
N 4320 -220 4320 -190 {lab=pick3b}
N 4620 -220 4620 -190 {lab=pick3b}
N 4320 -190 4620 -190 {lab=pick3b}
N 4540 -250 4580 -250 {lab=set2}
N 4320 -190 4320 0 {lab=pick3b}
N 4320 30 4360 30 {lab=avss}
N 4360 30 4360 150 {lab=avss}
N 4240 150 4280 150 {lab=set2}
N 4320 150 4360 150 {lab=avss}
N 4360 150 4360 500 {lab=avss}
N 4320 60 4320 120 {lab=sn3}
N 4320 180 4320 500 {lab=avss}
N 4280 -250 4280 30 {lab=set1}
N 4240 -110 4280 -110 {lab=set1}
N 4920 -280 4920 -420 {lab=avdd}
N 4920 -250 4960 -250 {lab=avdd}
N 4960 -250 4960 -420 {lab=avdd}
N 4920 60 4920 500 {lab=avss}
N 4920 30 4960 30 {lab=avss}
N 4960 30 4960 500 {lab=avss}
N 4880 -250 4880 30 {lab=pick3b}
N 4920 -220 4920 0 {lab=sel3}
N 4320 -110 4880 -110 {lab=pick3b}
N 5270 -280 5270 -420 {lab=avdd}
N 5270 -250 5310 -250 {lab=avdd}
N 5310 -250 5310 -420 {lab=avdd}
N 5270 60 5270 500 {lab=avss}
N 5270 30 5310 30 {lab=avss}
N 5310 30 5310 500 {lab=avss}
N 5230 -250 5230 30 {lab=sel3}
N 5270 -220 5270 0 {lab=sel3b}
N 4920 -110 5230 -110 {lab=sel3}
N 5100 -110 5100 -40 {lab=sel3}
N 5270 -110 5380 -110 {lab=sel3b}
N 5720 -280 5720 -420 {lab=avdd}
N 5720 -250 5760 -250 {lab=avdd}
N 5760 -250 5760 -420 {lab=avdd}
N 6020 -280 6020 -420 {lab=avdd}
N 6020 -250 6060 -250 {lab=avdd}
N 6060 -250 6060 -420 {lab=avdd}
N 6320 -280 6320 -420 {lab=avdd}
N 6320 -250 6360 -250 {lab=avdd}
N 6360 -250 6360 -420 {lab=avdd}
N 6620 -280 6620 -420 {lab=avdd}
N 6620 -250 6660 -250 {lab=avdd}
N 6660 -250 6660 -420 {lab=avdd}
N 5720 -220 5720 -190 {lab=connect}
N 6020 -220 6020 -190 {lab=connect}
N 6320 -220 6320 -190 {lab=connect}
N 6620 -220 6620 -190 {lab=connect}
N 5720 -190 6620 -190 {lab=connect}
N 5940 -250 5980 -250 {lab=pick1b}
N 6240 -250 6280 -250 {lab=pick2b}
N 6540 -250 6580 -250 {lab=pick3b}
N 5720 -190 5720 0 {lab=connect}
N 5720 30 5760 30 {lab=avss}
N 5760 30 5760 150 {lab=avss}
N 5640 150 5680 150 {lab=pick1b}
N 5720 150 5760 150 {lab=avss}
N 5760 150 5760 270 {lab=avss}
N 5640 270 5680 270 {lab=pick2b}
N 5720 270 5760 270 {lab=avss}
N 5760 270 5760 390 {lab=avss}
N 5640 390 5680 390 {lab=pick3b}
N 5720 390 5760 390 {lab=avss}
N 5760 390 5760 500 {lab=avss}
N 5720 60 5720 120 {lab=nc0}
N 5720 180 5720 240 {lab=nc1}
N 5720 300 5720 360 {lab=nc2}
N 5720 420 5720 500 {lab=avss}
N 5680 -250 5680 30 {lab=pick0b}
N 5640 -110 5680 -110 {lab=pick0b}
N 6920 -280 6920 -420 {lab=avdd}
N 6920 -250 6960 -250 {lab=avdd}
N 6960 -250 6960 -420 {lab=avdd}
N 6920 60 6920 500 {lab=avss}
N 6920 30 6960 30 {lab=avss}
N 6960 30 6960 500 {lab=avss}
N 6880 -250 6880 30 {lab=connect}
N 6920 -220 6920 0 {lab=connectb}
N 5720 -110 6880 -110 {lab=connect}
N 6760 -110 6760 -40 {lab=connect}
N 6920 -110 7040 -110 {lab=connectb}
N -200 -420 6960 -420 {lab=avdd}
N -200 500 6960 500 {lab=avss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=set0 sim_pinnumber=1}
C {devices/ipin.sym} -200 -240 0 0 {name=p2 lab=reset0 sim_pinnumber=2}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=set1 sim_pinnumber=3}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=reset1 sim_pinnumber=4}
C {devices/ipin.sym} -200 -60 0 0 {name=p5 lab=set2 sim_pinnumber=5}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=reset2 sim_pinnumber=6}
C {devices/opin.sym} 6760 -40 0 0 {name=p7 lab=connect sim_pinnumber=7}
C {devices/opin.sym} 7040 -110 0 0 {name=p8 lab=connectb sim_pinnumber=8}
C {devices/opin.sym} 900 -40 0 0 {name=p9 lab=sel0 sim_pinnumber=9}
C {devices/opin.sym} 1180 -110 0 0 {name=p10 lab=sel0b sim_pinnumber=10}
C {devices/opin.sym} 2300 -40 0 0 {name=p11 lab=sel1 sim_pinnumber=11}
C {devices/opin.sym} 2580 -110 0 0 {name=p12 lab=sel1b sim_pinnumber=12}
C {devices/opin.sym} 3700 -40 0 0 {name=p13 lab=sel2 sim_pinnumber=13}
C {devices/opin.sym} 3980 -110 0 0 {name=p14 lab=sel2b sim_pinnumber=14}
C {devices/opin.sym} 5100 -40 0 0 {name=p15 lab=sel3 sim_pinnumber=15}
C {devices/opin.sym} 5380 -110 0 0 {name=p16 lab=sel3b sim_pinnumber=16}
C {devices/iopin.sym} -200 -420 2 0 {name=p17 lab=avdd sim_pinnumber=17}
C {devices/iopin.sym} -200 500 2 0 {name=p18 lab=avss sim_pinnumber=18}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MPS0A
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MPS0B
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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 30 0 0 {name=MNS0A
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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MNS0B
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
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=MPO0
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
C {sg13g2_pr/sg13_hv_nmos.sym} 700 30 0 0 {name=MNO0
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -250 0 0 {name=MPN0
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 30 0 0 {name=MNN0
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=MPS1A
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MPS1B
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 30 0 0 {name=MNS1A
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MNS1B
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -250 0 0 {name=MPO1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 30 0 0 {name=MNO1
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 -250 0 0 {name=MPN1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 30 0 0 {name=MNN1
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -250 0 0 {name=MPS2A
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -250 0 0 {name=MPS2B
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 30 0 0 {name=MNS2A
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 150 0 0 {name=MNS2B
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -250 0 0 {name=MPO2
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 30 0 0 {name=MNO2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 -250 0 0 {name=MPN2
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3850 30 0 0 {name=MNN2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -250 0 0 {name=MPS3A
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
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -250 0 0 {name=MPS3B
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
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 30 0 0 {name=MNS3A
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
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 150 0 0 {name=MNS3B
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
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -250 0 0 {name=MPO3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 30 0 0 {name=MNO3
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
C {sg13g2_pr/sg13_hv_pmos.sym} 5250 -250 0 0 {name=MPN3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 5250 30 0 0 {name=MNN3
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
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -250 0 0 {name=MPC0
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
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -250 0 0 {name=MPC1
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
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -250 0 0 {name=MPC2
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
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 -250 0 0 {name=MPC3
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
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 30 0 0 {name=MNC0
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
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 150 0 0 {name=MNC1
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
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 270 0 0 {name=MNC2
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
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 390 0 0 {name=MNC3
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
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -250 0 0 {name=MPB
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
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 30 0 0 {name=MNB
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
T {NAND2, 1.5 um parallel pull-ups
that open the select at reset} 490 -400 0 0 0.25 0.25 {}
T {series NMOS, 3 um, the
closing edge} 190 10 0 0 0.25 0.25 {}
T {6 um drives three 4 um
gates and 30 fF; the 3 um
NMOS opens them at reset} 790 -275 0 0 0.25 0.25 {}
T {sel_b follows sel, so the
dummies give back their charge
just after the gates close; it
drives three 1 um PMOS, six 2
um dummies and 30 fF, falling
through 2 um and rising at
reset through 3 um} 1140 -400 0 0 0.25 0.25 {}
T {NAND4: connect rises
with any select; 2 um
series NMOS, because
connect falls only at reset} 6690 -400 0 0 0.25 0.25 {}
T {drives three fine
equalizers and 30 fF
of wire; 2 um PMOS,
because connectb rises
only at reset} 6990 -275 0 0 0.25 0.25 {}
T {Each select is the AND of the two coarse StrongARM outputs that name its quarter. set and reset of one
StrongARM are never high together and stay low until it decides, so at most one select closes, never on a
stale quarter, and the coarse strobe, held to the end of C, keeps it closed.} -200 -600 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -120 -300 0 1 {name=l1 lab=set0}
C {devices/lab_pin.sym} -120 -240 0 1 {name=l2 lab=reset0}
C {devices/lab_pin.sym} -120 -180 0 1 {name=l3 lab=set1}
C {devices/lab_pin.sym} -120 -120 0 1 {name=l4 lab=reset1}
C {devices/lab_pin.sym} -120 -60 0 1 {name=l5 lab=set2}
C {devices/lab_pin.sym} -120 0 0 1 {name=l6 lab=reset2}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l7 lab=reset0}
C {devices/lab_pin.sym} 40 150 0 0 {name=l8 lab=reset0}
C {devices/lab_wire.sym} 120 90 0 0 {name=l9 lab=sn0}
C {devices/lab_pin.sym} 40 -110 0 0 {name=l10 lab=reset1}
C {devices/lab_wire.sym} 560 -110 0 0 {name=l11 lab=pick0b}
C {devices/lab_pin.sym} 1740 -250 0 0 {name=l12 lab=set0}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l13 lab=set0}
C {devices/lab_wire.sym} 1520 90 0 0 {name=l14 lab=sn1}
C {devices/lab_pin.sym} 1440 -110 0 0 {name=l15 lab=reset1}
C {devices/lab_wire.sym} 1960 -110 0 0 {name=l16 lab=pick1b}
C {devices/lab_pin.sym} 3140 -250 0 0 {name=l17 lab=reset2}
C {devices/lab_pin.sym} 2840 150 0 0 {name=l18 lab=reset2}
C {devices/lab_wire.sym} 2920 90 0 0 {name=l19 lab=sn2}
C {devices/lab_pin.sym} 2840 -110 0 0 {name=l20 lab=set1}
C {devices/lab_wire.sym} 3360 -110 0 0 {name=l21 lab=pick2b}
C {devices/lab_pin.sym} 4540 -250 0 0 {name=l22 lab=set2}
C {devices/lab_pin.sym} 4240 150 0 0 {name=l23 lab=set2}
C {devices/lab_wire.sym} 4320 90 0 0 {name=l24 lab=sn3}
C {devices/lab_pin.sym} 4240 -110 0 0 {name=l25 lab=set1}
C {devices/lab_wire.sym} 4760 -110 0 0 {name=l26 lab=pick3b}
C {devices/lab_pin.sym} 5940 -250 0 0 {name=l27 lab=pick1b}
C {devices/lab_pin.sym} 6240 -250 0 0 {name=l28 lab=pick2b}
C {devices/lab_pin.sym} 6540 -250 0 0 {name=l29 lab=pick3b}
C {devices/lab_pin.sym} 5640 150 0 0 {name=l30 lab=pick1b}
C {devices/lab_pin.sym} 5640 270 0 0 {name=l31 lab=pick2b}
C {devices/lab_pin.sym} 5640 390 0 0 {name=l32 lab=pick3b}
C {devices/lab_wire.sym} 5720 90 0 0 {name=l33 lab=nc0}
C {devices/lab_wire.sym} 5720 210 0 0 {name=l34 lab=nc1}
C {devices/lab_wire.sym} 5720 330 0 0 {name=l35 lab=nc2}
C {devices/lab_pin.sym} 5640 -110 0 0 {name=l36 lab=pick0b}
