v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cc 1.35 pF: passes 95% of the carrier's swing into the 86 um inverter input} -200 -200 0 0 0.2 0.2 {}
T {Rf about 10 kohm: bias settles 17 to 32 ns after the vdrv ramp, loop phase margin 65 deg or more} 200 -200 0 0 0.2 0.2 {}
T {inverter 63/23 um: swings rail to rail into the 110 um first driver stage within a half period at slow_hot, so mismatch spreads the conduction duty over 2.4 points at slow_hot instead of 12.7 (12 samples); the 2.7:1 ratio centres the duty} 0 160 0 0 0.2 0.2 {}
T {wire estimate: 4 fF on the output} 400 160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdrv}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 1 0 {name=C1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} -230 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} -170 0 0 1 {name=l2 lab=bias}
C {sg13g2_pr/rhigh.sym} 200 -100 1 0 {name=R1
w=1e-6
l=7.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 170 -100 0 0 {name=l3 lab=bias}
C {lab_pin.sym} 230 -100 0 1 {name=l4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MP1
l=0.45u
w=63u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=17.955p ad=11.97p ps=96.78u pd=64.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1
l=0.45u
w=23u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=8.74p ad=4.37p ps=47.52u pd=23.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -20 -40 0 0 {name=l5 lab=bias}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vdrv}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vdrv}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=out}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=out}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C2
model=cap_cmim
w=1.6u
l=1.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 400 90 0 1 {name=l14 lab=vss}
