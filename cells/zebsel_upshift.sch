v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel up-shifter} -100 -420 0 0 0.4 0.4 {}
N -100 -300 2100 -300 {lab=avdd}
N -100 300 2100 300 {lab=avss}
N 200 -300 200 -180 {lab=avdd}
N 200 -150 160 -150 {lab=avdd}
N 160 -150 160 -300 {lab=avdd}
N 600 -300 600 -180 {lab=avdd}
N 600 -150 640 -150 {lab=avdd}
N 640 -150 640 -300 {lab=avdd}
N 200 180 200 300 {lab=avss}
N 200 150 240 150 {lab=avss}
N 240 150 240 300 {lab=avss}
N 600 180 600 300 {lab=avss}
N 600 150 560 150 {lab=avss}
N 560 150 560 300 {lab=avss}
N 200 -120 200 120 {lab=latchb}
N 600 -120 600 120 {lab=latch}
N 240 -150 240 -60 {lab=latch}
N 240 -60 600 -60 {lab=latch}
N 560 -150 560 -20 {lab=latchb}
N 560 -20 200 -20 {lab=latchb}
N -100 150 160 150 {lab=in}
N 640 150 740 150 {lab=inb}
N 1020 -300 1020 -180 {lab=avdd}
N 1020 -150 1060 -150 {lab=avdd}
N 1060 -150 1060 -300 {lab=avdd}
N 1020 180 1020 300 {lab=avss}
N 1020 150 1060 150 {lab=avss}
N 1060 150 1060 300 {lab=avss}
N 1020 -120 1020 120 {lab=drive}
N 980 -150 980 150 {lab=latch}
N 1360 -300 1360 -180 {lab=avdd}
N 1360 -150 1400 -150 {lab=avdd}
N 1400 -150 1400 -300 {lab=avdd}
N 1360 180 1360 300 {lab=avss}
N 1360 150 1400 150 {lab=avss}
N 1400 150 1400 300 {lab=avss}
N 1360 -120 1360 120 {lab=out}
N 1320 -150 1320 150 {lab=drive}
N 940 0 980 0 {lab=latch}
N 1020 0 1320 0 {lab=drive}
N 1360 0 1520 0 {lab=out}
N 1720 -300 1720 -180 {lab=avdd}
N 1720 -150 1760 -150 {lab=avdd}
N 1760 -150 1760 -300 {lab=avdd}
N 1720 180 1720 300 {lab=avss}
N 1720 150 1760 150 {lab=avss}
N 1760 150 1760 300 {lab=avss}
N 1720 -120 1720 120 {lab=driveb}
N 1680 -150 1680 150 {lab=latchb}
N 2060 -300 2060 -180 {lab=avdd}
N 2060 -150 2100 -150 {lab=avdd}
N 2100 -150 2100 -300 {lab=avdd}
N 2060 180 2060 300 {lab=avss}
N 2060 150 2100 150 {lab=avss}
N 2100 150 2100 300 {lab=avss}
N 2060 -120 2060 120 {lab=outb}
N 2020 -150 2020 150 {lab=driveb}
N 1640 0 1680 0 {lab=latchb}
N 1720 0 2020 0 {lab=driveb}
N 2060 0 2220 0 {lab=outb}
C {devices/ipin.sym} -100 150 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 740 150 2 0 {name=p2 lab=inb}
C {devices/opin.sym} 1520 0 0 0 {name=p3 lab=out}
C {devices/opin.sym} 2220 0 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -100 -300 2 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -100 300 2 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=MN1 w=5.7e-05 l=6e-07 ng=7 m=1 model=sg13_hv_nmos spiceprefix=X as=1.653e-11 ad=1.653e-11 ps=0.00011458 pd=0.00011458
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {57 um, because a wider device
gained no delay at ss_hot and
cost power} -60 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 150 0 1 {name=MN2 w=5.7e-05 l=6e-07 ng=7 m=1 model=sg13_hv_nmos spiceprefix=X as=1.653e-11 ad=1.653e-11 ps=0.00011458 pd=0.00011458
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MN1} 650 185 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -150 0 1 {name=MP1 w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {4 um, weak enough to be
overpowered yet able to pull
the far node up} -60 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -150 0 0 {name=MP2 w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MP1} 660 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MA1N w=5.5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.595e-12 ad=1.595e-12 ps=1.158e-05 pd=1.158e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {sized with MA1P for a trip
point near mid-rail on both
edges of latch} 1100 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MA1P w=5.5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.595e-12 ad=1.595e-12 ps=1.158e-05 pd=1.158e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {same width as MA1N} 1100 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 150 0 0 {name=MA2N w=9.5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.755e-12 ad=2.755e-12 ps=1.958e-05 pd=1.958e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {sized for the sample load, the
track switch and wire (about
0.2 pF)} 1440 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -150 0 0 {name=MA2P w=2.05e-05 l=5e-07 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.945e-12 ad=5.945e-12 ps=4.158e-05 pd=4.158e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {20.5 um, about twice MA2N so
that both edges of sample take
about the same time} 1440 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MB1N w=2.5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=7.25e-13 ad=7.25e-13 ps=5.58e-06 pd=5.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {small, to load latchb lightly} 1800 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -150 0 0 {name=MB1P w=2e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {small, for the same reason as
MB1N} 1800 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 150 0 0 {name=MB2N w=3e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {sized for the lighter outb
load} 2140 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -150 0 0 {name=MB2P w=1e-05 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-12 ad=2.9e-12 ps=2.058e-05 pd=2.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {10 um, so that sampleb rises
about when sample falls} 2140 -175 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 420 -60 0 0 {name=l1 lab=latch}
C {devices/lab_wire.sym} 380 -20 0 0 {name=l2 lab=latchb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l3 lab=latch}
C {devices/lab_wire.sym} 1170 0 0 0 {name=l4 lab=drive}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l5 lab=latchb}
C {devices/lab_wire.sym} 1870 0 0 0 {name=l6 lab=driveb}
