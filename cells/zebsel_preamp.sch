v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel preamplifier} -60 -440 0 0 0.5 0.5 {}
N -60 -320 470 -320 {lab=avdd}
N 420 -320 420 -280 {lab=avdd}
N 420 -250 470 -250 {lab=avdd}
N 470 -250 470 -320 {lab=avdd}
N -60 -250 380 -250 {lab=vbp}
N 420 -220 420 -170 {lab=tail}
N 250 -170 590 -170 {lab=tail}
N 250 -170 250 -130 {lab=tail}
N 590 -170 590 -130 {lab=tail}
N -60 -100 210 -100 {lab=inp}
N 630 -100 900 -100 {lab=inn}
N 250 -100 310 -100 {lab=avdd}
N 590 -100 530 -100 {lab=avdd}
N 250 -70 250 -40 {lab=dn}
N 250 20 250 100 {lab=outn}
N 590 -70 590 -40 {lab=dp}
N 590 20 590 100 {lab=outp}
N 250 60 780 60 {lab=outn}
N 780 60 1020 60 {lab=outn}
N 1020 60 1120 60 {lab=outn}
N 590 40 680 40 {lab=outp}
N 680 40 680 0 {lab=outp}
N 680 0 780 0 {lab=outp}
N 780 0 1020 0 {lab=outp}
N 1020 0 1120 0 {lab=outp}
N 250 160 250 260 {lab=avss}
N 590 160 590 260 {lab=avss}
N -60 260 590 260 {lab=avss}
N 780 30 830 30 {lab=avss}
N 1020 30 1070 30 {lab=avdd}
N 660 220 740 220 {lab=eq}
N 740 220 740 30 {lab=eq}
N 900 220 980 220 {lab=eqb}
N 980 220 980 30 {lab=eqb}
C {devices/ipin.sym} -60 -100 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} 900 -100 2 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} 1120 0 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} 1120 60 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} 660 220 0 0 {name=p5 lab=eq sim_pinnumber=5}
C {devices/ipin.sym} 900 220 0 0 {name=p6 lab=eqb sim_pinnumber=6}
C {devices/ipin.sym} -60 -250 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} -60 -320 2 0 {name=p8 lab=avdd sim_pinnumber=8}
C {devices/iopin.sym} -60 260 2 0 {name=p9 lab=avss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MP0
l=2u
w=16u
ng=4
m=1
as=4.64e-12
ad=4.64e-12
ps=3.258e-05
pd=3.258e-05
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {4 times the bias diode, 40 uA,
fingers of the diode's width} 500 -275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 -100 0 0 {name=MP1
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
T {widest pair under 80 fF of
input, L above minimum
against length mismatch} 0 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 -100 0 1 {name=MP2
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
T {matched to MP1} 660 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 250 130 0 1 {name=R1
w=1e-06
l=1.08e-04
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
T {rppd, about 28 kohm: 20 uA gives a common
mode of 0.54 to 0.65 V. Its flat temperature
coefficient and small capacitance keep the
gain 1.87 ns after its release above 4.2
at every corner. 1 um wide against width mismatch} -20 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 590 130 0 0 {name=R2
w=1e-06
l=1.08e-04
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
T {matched to R1} 700 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 30 0 0 {name=MN3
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
T {equalizer, full-rail gate,
small to spare the output
pole} 690 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 30 2 1 {name=MP3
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
T {equalizer complement, full-
rail gate} 900 270 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 340 -170 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 310 -100 0 1 {name=l2 lab=avdd}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 830 30 0 1 {name=l4 lab=avss}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l5 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 -10 0 0 {name=MC1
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
C {sg13g2_pr/sg13_hv_pmos.sym} 610 -10 0 1 {name=MC2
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
N 150 -10 210 -10 {lab=avss}
N 630 -10 690 -10 {lab=avss}
N 250 -10 310 -10 {lab=avdd}
N 590 -10 530 -10 {lab=avdd}
C {devices/lab_pin.sym} 150 -10 0 0 {name=l6 lab=avss}
C {devices/lab_pin.sym} 690 -10 0 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} 310 -10 0 1 {name=l8 lab=avdd}
C {devices/lab_pin.sym} 530 -10 0 0 {name=l9 lab=avdd}
C {devices/lab_wire.sym} 250 -55 0 0 {name=l10 lab=dn}
C {devices/lab_wire.sym} 590 -55 0 0 {name=l11 lab=dp}
T {MC1, MC2: cascodes with their
gates on avss hold the pair drains
still, so neither the StrongARM
kickback nor the output swing reaches
vh or the tap through the pair's
gate-drain overlap} -300 -60 0 0 0.25 0.25 {}
