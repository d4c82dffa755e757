v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel track and hold} -100 -400 0 0 0.4 0.4 {}
N -100 -300 580 -300 {lab=avdd}
N 580 -300 580 0 {lab=avdd}
N 520 0 580 0 {lab=avdd}
N -100 -60 520 -60 {lab=vin}
N 220 -60 220 -30 {lab=vin}
N 520 -60 520 -30 {lab=vin}
N -100 0 180 0 {lab=sample}
N 220 30 220 60 {lab=vh}
N 520 30 520 60 {lab=vh}
N 220 60 1000 60 {lab=vh}
N -100 150 600 150 {lab=sampleb}
N 640 60 640 120 {lab=vh}
N 640 180 640 200 {lab=vh}
N 640 200 760 200 {lab=vh}
N 760 200 760 60 {lab=vh}
N 640 150 690 150 {lab=avss}
N 880 60 880 150 {lab=vh}
N 880 210 880 340 {lab=avss}
N -100 340 880 340 {lab=avss}
N 220 0 270 0 {lab=avss}
C {devices/ipin.sym} -100 -60 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 1000 60 0 0 {name=p2 lab=vh}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} -100 150 0 0 {name=p4 lab=sampleb}
C {devices/iopin.sym} -100 -300 2 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -100 340 2 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN w=1.6e-05 l=6e-07 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.64e-12 ad=4.64e-12 ps=3.258e-05 pd=3.258e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {16 um: wider settles faster at ss_hot
but takes more gate charge out of vh
while sample falls at ff_cold} -20 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 2 1 {name=MP w=1e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {1 um, as it hardly conducts below
1.0 V. A PMOS dummy beside it
raised the ss_hot pedestal at 1.0
V by 14 mV, so there is none} 640 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 150 0 0 {name=MND w=8e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.32e-12 ad=2.32e-12 ps=1.658e-05 pd=1.658e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {half of MN, to take back the
channel charge MN releases onto vh} 580 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 880 180 0 0 {name=CH model=cap_cmim w=3e-05 l=3e-05 m=1 spiceprefix=X}
T {30 um square for 1.35 pF,
which divides the edge charge
and the equalizer kick} 640 275 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 480 0 0 0 {name=l1 lab=sampleb}
C {devices/lab_pin.sym} 690 150 0 1 {name=l2 lab=avss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l3 lab=avss}
