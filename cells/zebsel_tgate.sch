v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zebsel transmission gate} -200 -500 0 0 0.4 0.4 {}
N -200 -400 580 -400 {lab=avdd}
N -200 260 960 260 {lab=avss}
N -200 -60 520 -60 {lab=a}
N 220 -60 220 -30 {lab=a}
N 520 -60 520 -30 {lab=a}
N 220 30 220 60 {lab=b}
N 520 30 520 60 {lab=b}
N 220 60 1100 60 {lab=b}
N -200 0 180 0 {lab=en}
N -200 -340 440 -340 {lab=enb}
N 440 -340 440 0 {lab=enb}
N 440 0 480 0 {lab=enb}
N 220 0 300 0 {lab=avss}
N 300 0 300 260 {lab=avss}
N 520 0 580 0 {lab=avdd}
N 580 0 580 -400 {lab=avdd}
N -40 -140 -40 -60 {lab=a}
N -40 -200 -40 -230 {lab=a}
N -40 -230 120 -230 {lab=a}
N 120 -230 120 -60 {lab=a}
N -40 -170 40 -170 {lab=avss}
N -80 -170 -120 -170 {lab=enb}
N -120 -170 -120 -340 {lab=enb}
N 920 140 920 60 {lab=b}
N 920 200 920 230 {lab=b}
N 920 230 800 230 {lab=b}
N 800 230 800 60 {lab=b}
N 880 170 850 170 {lab=enb}
N 920 170 960 170 {lab=avss}
N 960 170 960 260 {lab=avss}
C {devices/iopin.sym} -200 -60 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 1100 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 -400 2 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 260 2 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN w=4e-06 l=6e-07 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 2 1 {name=MP w=1e-06 l=5e-07 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -170 2 1 {name=MNDA
l=0.6u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 170 0 0 {name=MNDB
l=0.6u
w=2u
ng=1
m=1
as=5.8e-13
ad=5.8e-13
ps=4.58e-06
pd=4.58e-06
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
T {4 um, about 1.35 kohm at ss_hot
and 1.0 V: a wider gate kicks the
ladder taps by more than the fine
strobe window can settle} 0 90 0 0 0.25 0.25 {}
T {1 um, as it conducts little below
1.0 V and every gate adds
capacitance to a tap} 620 -50 0 0 0.25 0.25 {}
T {half-size dummies on both sides, driven by
enb: they give back the channel charge that
MN draws as it closes, so the ladder and the
fine input are not lifted} 180 -290 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 40 -170 0 1 {name=l1 lab=avss}
C {devices/lab_pin.sym} 850 170 0 0 {name=l2 lab=enb}
