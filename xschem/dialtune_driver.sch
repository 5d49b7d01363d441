v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {taper of about 3.5 from an 18 um input to the 900 um final stage} 0 -340 0 0 0.3 0.3 {}
T {input stage 12/6 um: 50 fF load on the buffer} 0 -160 0 0 0.2 0.2 {}
T {final stage: 600/300 um charge the switch gate (about 4 pF with Miller) in under 150 ps at slow_hot} 600 -160 0 0 0.2 0.2 {}
T {strobe replica of stage 3: one eighth of its size, falls with n3 and ahead of the gate} 600 240 0 0 0.2 0.2 {}
T {replica load: sets the strobe lead over the switch turn-on} 600 270 0 0 0.2 0.2 {}
T {wire estimates: 60 fF on the gate strap, 5 fF on the strobe line} 900 -340 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -280 0 0 {name=p2 lab=gate}
C {opin.sym} -200 -260 0 0 {name=p3 lab=strobe}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdrv}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.45u
w=24u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.12p ad=4.56p ps=49.52u pd=24.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.8p ad=3.8p ps=20.76u pd=20.76u
}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdrv}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdrv}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.45u
w=90u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.65p ad=17.1p ps=137.28u pd=91.52u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=30u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.4p ad=5.7p ps=61.52u pd=30.76u
}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 180 60 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=vdrv}
C {lab_pin.sym} 220 -60 0 1 {name=l14 lab=vdrv}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=n2}
C {lab_pin.sym} 220 60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.45u
w=210u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=49.875p ad=39.9p ps=266.3u pd=213.04u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3
l=0.45u
w=100u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=28.5p ad=19p ps=152.28u pd=101.52u
}
C {lab_pin.sym} 380 -60 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=vdrv}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdrv}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=n3}
C {lab_pin.sym} 420 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP4
l=0.45u
w=650u
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=133p ad=123.5p ps=710.64u pd=659.88u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN4
l=0.45u
w=280u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60.8p ad=53.2p ps=326.08u pd=285.32u
}
C {lab_pin.sym} 580 -60 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 580 60 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 620 -90 0 1 {name=l33 lab=vdrv}
C {lab_pin.sym} 620 -60 0 1 {name=l34 lab=vdrv}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 620 30 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 620 60 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 340 0 0 {name=MP5
l=0.45u
w=26u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.88p ad=9.88p ps=52.76u pd=52.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=MN5
l=0.45u
w=11u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.18p ad=4.18p ps=22.76u pd=22.76u
}
C {lab_pin.sym} 580 340 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 580 460 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 620 310 0 1 {name=l43 lab=vdrv}
C {lab_pin.sym} 620 340 0 1 {name=l44 lab=vdrv}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=strobe}
C {lab_pin.sym} 620 430 0 1 {name=l46 lab=strobe}
C {lab_pin.sym} 620 460 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 490 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 1 {name=l51 lab=strobe}
C {lab_pin.sym} 800 430 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -260 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -290 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 1000 -230 0 1 {name=l54 lab=vss}
