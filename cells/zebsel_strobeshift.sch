v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel strobe up-shifter} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -400 -310 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=avdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN1 w=5.7e-05 l=6e-07 ng=7 m=1 model=sg13_hv_nmos spiceprefix=X as=1.653e-11 ad=1.653e-11 ps=0.00011458 pd=0.00011458
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 220 0 1 {name=l1 lab=latchb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 280 0 1 {name=l3 lab=avss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l4 lab=avss}
T {57 um, because a wider device gained no delay at ss_hot and cost power} 90 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN2 w=5.7e-05 l=6e-07 ng=7 m=1 model=sg13_hv_nmos spiceprefix=X as=1.653e-11 ad=1.653e-11 ps=0.00011458 pd=0.00011458
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 220 0 1 {name=l5 lab=latch}
C {devices/lab_pin.sym} 880 250 0 0 {name=l6 lab=inb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} 920 250 0 1 {name=l8 lab=avss}
T {same as MN1} 990 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=latchb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=latch}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=avdd}
T {4 um, weak enough to be overpowered yet able to pull the far node up} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP2 w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=latch}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=latchb}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=avdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=avdd}
T {same as MP1} 990 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=MB1N w=2.5e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=7.25e-13 ad=7.25e-13 ps=5.58e-06 pd=5.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l41 lab=driveb}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l42 lab=latchb}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l43 lab=avss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l44 lab=avss}
T {small, to load latchb lightly} 990 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 850 0 0 {name=MB1P w=4e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 880 0 1 {name=l45 lab=driveb}
C {devices/lab_pin.sym} 880 850 0 0 {name=l46 lab=latchb}
C {devices/lab_pin.sym} 920 820 0 1 {name=l47 lab=avdd}
C {devices/lab_pin.sym} 920 850 0 1 {name=l48 lab=avdd}
T {4 um drives the gate of MB2N up quickly} 990 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=MB2N w=8e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.32e-12 ad=2.32e-12 ps=1.658e-05 pd=1.658e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l49 lab=outb}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l50 lab=driveb}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l51 lab=avss}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l52 lab=avss}
T {8 um pulls strobeb down within about 0.2 ns, because the StrongARM tails start on this edge} 990 1680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1450 0 0 {name=MB2P w=1e-05 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-12 ad=2.9e-12 ps=2.058e-05 pd=2.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 1480 0 1 {name=l53 lab=outb}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l54 lab=driveb}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l56 lab=avdd}
T {10 um, for the reset edge, which has half a cycle} 990 1430 0 0 0.25 0.25 {}
T {Only the inverted output is built, because the StrongARM tails and reset devices take strobeb alone.} -400 -200 0 0 0.25 0.25 {}
