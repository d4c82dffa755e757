v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel track and hold} -400 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=vh}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=sampleb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN w=2e-05 l=6e-07 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=5.8e-12 ad=5.8e-12 ps=4.058e-05 pd=4.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vh}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {20 um gives 270 ohm at ss_hot and 1.0 V, so (50 ohm + Ron) x 1.8 pF is about 0.6 ns} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP w=1e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=sampleb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 lab=vh}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {1 um, as it hardly conducts below 1.0 V. A PMOS dummy beside it raised the ss_hot pedestal at 1.0 V by 14 mV, so there is none} 90 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MND w=1e-05 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.9e-12 ad=2.9e-12 ps=2.058e-05 pd=2.058e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vh}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=sampleb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vh}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=avss}
T {half of MN, to take back the channel charge MN releases onto vh} 90 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CH model=cap_cmim w=2.58e-05 l=2.58e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l13 lab=vh}
C {devices/lab_pin.sym} 0 830 0 1 {name=l14 lab=avss}
T {25.8 um square for 1.0 pF} 90 780 0 0 0.25 0.25 {}
