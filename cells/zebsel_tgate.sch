v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel transmission gate} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN w=4e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {4 um, about 1.35 kohm at ss_hot and 1.0 V: a wider gate kicks the ladder taps by more than the fine strobe window can settle} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP w=1e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {1 um, as it conducts little below 1.0 V and every gate adds capacitance to a tap} 90 180 0 0 0.25 0.25 {}
