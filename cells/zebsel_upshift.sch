v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel up-shifter} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -220 0 1 {name=MP1 w=5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 1 {name=MS1 w=5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 1 {name=MN1 w=2.4e-05 l=6e-07 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.96e-12 ad=6.96e-12 ps=4.858e-05 pd=4.858e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -100 0 1 {name=MK1 w=5e-07 l=1e-06 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 400 -300 400 -250 {lab=avdd}
N 400 -190 400 -130 {lab=pu1}
N 400 -70 400 120 {lab=latchb}
C {devices/lab_wire.sym} 400 80 0 0 {name=l1 lab=latchb}
C {devices/lab_wire.sym} 400 -160 0 0 {name=l2 lab=pu1}
N 400 180 400 300 {lab=avss}
N 400 -220 360 -220 {lab=avdd}
N 360 -220 360 -300 {lab=avdd}
N 400 -100 360 -100 {lab=avdd}
N 360 -100 360 -220 {lab=avdd}
N 400 150 360 150 {lab=avss}
N 360 150 360 300 {lab=avss}
N 200 -300 200 -130 {lab=avdd}
N 200 -100 160 -100 {lab=avdd}
N 160 -100 160 -300 {lab=avdd}
N 200 -70 200 0 {lab=latchb}
N 200 0 400 0 {lab=latchb}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l3 lab=latch}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l4 lab=outb}
N 440 150 500 150 {lab=in}
C {devices/ipin.sym} 500 150 2 0 {name=p5 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -220 0 0 {name=MP2 w=5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=MS2 w=5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 150 0 0 {name=MN2 w=2.4e-05 l=6e-07 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.96e-12 ad=6.96e-12 ps=4.858e-05 pd=4.858e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -100 0 0 {name=MK2 w=5e-07 l=1e-06 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 800 -300 800 -250 {lab=avdd}
N 800 -190 800 -130 {lab=pu2}
N 800 -70 800 120 {lab=latch}
C {devices/lab_wire.sym} 800 80 0 0 {name=l6 lab=latch}
C {devices/lab_wire.sym} 800 -160 0 0 {name=l7 lab=pu2}
N 800 180 800 300 {lab=avss}
N 800 -220 840 -220 {lab=avdd}
N 840 -220 840 -300 {lab=avdd}
N 800 -100 840 -100 {lab=avdd}
N 840 -100 840 -220 {lab=avdd}
N 800 150 840 150 {lab=avss}
N 840 150 840 300 {lab=avss}
N 1000 -300 1000 -130 {lab=avdd}
N 1000 -100 1040 -100 {lab=avdd}
N 1040 -100 1040 -300 {lab=avdd}
N 1000 -70 1000 0 {lab=latch}
N 1000 0 800 0 {lab=latch}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l8 lab=latchb}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l9 lab=out}
N 760 150 700 150 {lab=inb}
C {devices/ipin.sym} 700 150 0 0 {name=p10 lab=inb}
N 440 -220 520 -220 {lab=latch}
N 520 -220 520 -40 {lab=latch}
N 520 -40 800 -40 {lab=latch}
N 760 -220 680 -220 {lab=latchb}
N 680 -220 680 40 {lab=latchb}
N 680 40 400 40 {lab=latchb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -150 0 0 {name=MA1P w=3e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 150 0 0 {name=MA1N w=3.5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.015e-12 ad=1.015e-12 ps=7.58e-06 pd=7.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1300 -300 1300 -180 {lab=avdd}
N 1300 -150 1340 -150 {lab=avdd}
N 1340 -150 1340 -300 {lab=avdd}
N 1300 180 1300 300 {lab=avss}
N 1300 150 1340 150 {lab=avss}
N 1340 150 1340 300 {lab=avss}
N 1300 -120 1300 120 {lab=drive}
N 1260 -150 1260 150 {lab=latch}
T {small, only the sample fall waits for it} 1360 -175 0 0 0.25 0.25 {}
T {pulls drive down on the slow sample rise} 1360 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -150 0 0 {name=MA2P w=2.05e-05 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.945e-12 ad=5.945e-12 ps=4.158e-05 pd=4.158e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 150 0 0 {name=MA2N w=5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1640 -300 1640 -180 {lab=avdd}
N 1640 -150 1680 -150 {lab=avdd}
N 1680 -150 1680 -300 {lab=avdd}
N 1640 180 1640 300 {lab=avss}
N 1640 150 1680 150 {lab=avss}
N 1680 150 1680 300 {lab=avss}
N 1640 -120 1640 120 {lab=out}
N 1600 -150 1600 150 {lab=drive}
T {sized for the sample load (about 0.25 pF)} 1700 -175 0 0 0.25 0.25 {}
T {small, the fall path has no pull-up stage} 1700 125 0 0 0.25 0.25 {}
N 1300 0 1600 0 {lab=drive}
C {devices/lab_wire.sym} 1450 0 0 0 {name=l11 lab=drive}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=latch}
N 1220 0 1260 0 {lab=latch}
N 1640 0 1800 0 {lab=out}
C {devices/opin.sym} 1800 0 0 0 {name=p13 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=MB1P w=2.5e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=7.25e-13 ad=7.25e-13 ps=5.58e-06 pd=5.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MB1N w=1.2e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.48e-13 ad=3.48e-13 ps=2.98e-06 pd=2.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 2020 -300 2020 -180 {lab=avdd}
N 2020 -150 2060 -150 {lab=avdd}
N 2060 -150 2060 -300 {lab=avdd}
N 2020 180 2020 300 {lab=avss}
N 2020 150 2060 150 {lab=avss}
N 2060 150 2060 300 {lab=avss}
N 2020 -120 2020 120 {lab=driveb}
N 1980 -150 1980 150 {lab=latchb}
T {small, to load latchb lightly} 2080 -175 0 0 0.25 0.25 {}
T {small, to load latchb lightly} 2080 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -150 0 0 {name=MB2P w=7e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.03e-12 ad=2.03e-12 ps=1.458e-05 pd=1.458e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 150 0 0 {name=MB2N w=2e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 2360 -300 2360 -180 {lab=avdd}
N 2360 -150 2400 -150 {lab=avdd}
N 2400 -150 2400 -300 {lab=avdd}
N 2360 180 2360 300 {lab=avss}
N 2360 150 2400 150 {lab=avss}
N 2400 150 2400 300 {lab=avss}
N 2360 -120 2360 120 {lab=outb}
N 2320 -150 2320 150 {lab=driveb}
T {so that sampleb rises just after sample falls} 2420 -175 0 0 0.25 0.25 {}
T {sized for the lighter outb load} 2420 125 0 0 0.25 0.25 {}
N 2020 0 2320 0 {lab=driveb}
C {devices/lab_wire.sym} 2170 0 0 0 {name=l14 lab=driveb}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l15 lab=latchb}
N 1940 0 1980 0 {lab=latchb}
N 2360 0 2520 0 {lab=outb}
C {devices/opin.sym} 2520 0 0 0 {name=p16 lab=outb}
N 0 -300 2400 -300 {lab=avdd}
C {devices/iopin.sym} 0 -300 2 0 {name=p17 lab=avdd}
N 0 300 2400 300 {lab=avss}
C {devices/iopin.sym} 0 300 2 0 {name=p18 lab=avss}
T {MN1, MN2: 24 um, because they fight only the keepers
and their drains set the latch node load} 380 200 0 0 0.25 0.25 {}
T {MK1, MK2: 0.5/1 um keepers, weak enough
to lose to MN at the slow corners} 100 -270 0 0 0.25 0.25 {}
T {MP, MS: 5 um each; MS opens once the
node's delayed copy is high, so MP
never fights MN} 420 -380 0 0 0.25 0.25 {}
