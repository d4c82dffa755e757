v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel preset gate} -100 -560 0 0 0.4 0.4 {}
N -100 -300 710 -300 {lab=avdd}
N -100 300 710 300 {lab=avss}
N -100 0 180 0 {lab=sampleb}
N 530 0 630 0 {lab=sample}
N 220 0 300 0 {lab=en}
N 670 0 750 0 {lab=enb}
N 880 -100 1020 -100 {lab=vin}
N 1020 -100 1020 -30 {lab=vin}
N 1020 0 1070 0 {lab=avss}
N 1020 30 1020 100 {lab=out}
N 1020 100 1400 100 {lab=out}
N 1270 100 1270 170 {lab=out}
N 1270 230 1270 250 {lab=out}
N 1270 250 1360 250 {lab=out}
N 1360 250 1360 100 {lab=out}
N 1270 200 1310 200 {lab=avss}
N 220 -300 220 -180 {lab=avdd}
N 220 -150 260 -150 {lab=avdd}
N 260 -150 260 -300 {lab=avdd}
N 220 180 220 300 {lab=avss}
N 220 150 260 150 {lab=avss}
N 260 150 260 300 {lab=avss}
N 220 -120 220 120 {lab=en}
N 180 -150 180 150 {lab=in}
N 670 -300 670 -180 {lab=avdd}
N 670 -150 710 -150 {lab=avdd}
N 710 -150 710 -300 {lab=avdd}
N 670 180 670 300 {lab=avss}
N 670 150 710 150 {lab=avss}
N 710 150 710 300 {lab=avss}
N 670 -120 670 120 {lab=enb}
N 630 -150 630 150 {lab=in}
C {devices/iopin.sym} 880 -100 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} 1400 100 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 530 0 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} -100 0 0 0 {name=p4 lab=sampleb}
C {devices/iopin.sym} -100 -300 2 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -100 300 2 0 {name=p6 lab=avss}
T {The local inverters turn MN off
about 0.3 ns after sample falls,
so its charge reaches vin only
after the track switch has opened.} -100 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN w=3e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {3 um settles the tap input (about
0.12 pF) within the sample phase
at ss_hot and keeps the released
charge small} 1100 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 200 0 0 {name=MND w=1.6e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.64e-13 ad=4.64e-13 ps=3.78e-06 pd=3.78e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {1.6 um, about half of MN, keeps
the tap input within 15 mV of vh
over 0.2 to 1.0 V at every corner} 1120 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MI1P w=1e-06 l=1.5e-06 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {1.5 um long, so that MN closes about
1 ns after sample rises, once every
select has opened} 290 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MI1N w=5e-07 l=2e-06 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {long and narrow for a slow fall of
en, the delay that keeps MN on
until the track switch is open} 290 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -150 0 0 {name=MI2P w=1e-06 l=2e-06 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {long, so that MND turns on as
slowly as MN turns off} 740 -175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 150 0 0 {name=MI2N w=5e-07 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {small, as MND may turn off early} 740 125 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 300 0 0 1 {name=l1 lab=en}
C {devices/lab_pin.sym} 750 0 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l5 lab=avss}
C {devices/lab_pin.sym} 1310 200 0 1 {name=l6 lab=avss}
