v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel preset gate} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=sampleb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=avss}
T {The local inverters turn MN off about 0.3 ns after sample falls, so its charge reaches vin only after the track switch has opened.} -400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN w=3e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {3 um settles the tap input (about 0.12 pF) within the sample phase at ss_hot and keeps the released charge small} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MND w=1.6e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.64e-13 ad=4.64e-13 ps=3.78e-06 pd=3.78e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=avss}
T {1.6 um, about half of MN, keeps the tap input within 15 mV of vh over 0.2 to 1.0 V at every corner} 90 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=MI1P w=1e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 580 0 1 {name=l9 lab=en}
C {devices/lab_pin.sym} -20 550 0 0 {name=l10 lab=sampleb}
C {devices/lab_pin.sym} 20 520 0 1 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l12 lab=avdd}
T {1 um turns MN on soon after sample rises} 90 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MI1N w=5e-07 l=2e-06 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l13 lab=en}
C {devices/lab_pin.sym} -20 800 0 0 {name=l14 lab=sampleb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l15 lab=avss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l16 lab=avss}
T {long and narrow for a slow fall of en, the delay that keeps MN on until the track switch is open} 90 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MI2P w=1e-06 l=2e-06 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l17 lab=enb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l18 lab=sample}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l20 lab=avdd}
T {long, so that MND turns on as slowly as MN turns off} 90 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1350 0 0 {name=MI2N w=5e-07 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l21 lab=enb}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l22 lab=sample}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l23 lab=avss}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l24 lab=avss}
T {small, as MND may turn off early} 90 1330 0 0 0.25 0.25 {}
