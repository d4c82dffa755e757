v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel preamplifier} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=eq sim_pinnumber=5}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=eqb sim_pinnumber=6}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=avdd sim_pinnumber=8}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=avss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP0
l=2u
w=30u
ng=8
m=1
as=8.7e-12
ad=8.7e-12
ps=6.058e-05
pd=6.058e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 -300 2 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l4 lab=avdd}
T {7.5 times the bias diode, 80
uA at tt} 470 -325 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -50 0 0 {name=MP1
l=0.5u
w=48u
ng=4
m=1
as=1.392e-11
ad=1.392e-11
ps=9.658e-05
pd=9.658e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 -50 2 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l8 lab=avdd}
T {widest pair under 80 fF of
input, L above minimum
against length mismatch} 270 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -50 0 0 {name=MP2
l=0.5u
w=48u
ng=4
m=1
as=1.392e-11
ad=1.392e-11
ps=9.658e-05
pd=9.658e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 580 -50 2 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l12 lab=avdd}
T {matched to MP1} 670 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 200 250 0 0 {name=R1
w=5e-07
l=0.00084
model=rsil
body=avss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 220 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 200 280 0 0 {name=l14 lab=avss}
T {sets gain and common mode,
0.31 to 0.66 V over corners} 270 225 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 600 250 0 0 {name=R2
w=5e-07
l=0.00084
model=rsil
body=avss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 220 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 600 280 0 0 {name=l16 lab=avss}
T {matched to R1} 670 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -50 0 0 {name=MN3
l=0.6u
w=1u
ng=1
m=1
as=2.9e-13
ad=2.9e-13
ps=2.58e-06
pd=2.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1080 -50 2 0 {name=l18 lab=eq}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l20 lab=avss}
T {equalizer, full-rail gate,
small to spare the output
pole} 1170 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MP3
l=0.5u
w=1u
ng=1
m=1
as=2.9e-13
ad=2.9e-13
ps=2.58e-06
pd=2.58e-06
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l22 lab=eqb}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l24 lab=avdd}
T {equalizer complement, full-
rail gate} 1170 175 0 0 0.25 0.25 {}
