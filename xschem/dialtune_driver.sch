v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fanout near 2 from stage to stage, PMOS three times the NMOS so the rise keeps pace at ss and 105 C} 0 -340 0 0 0.3 0.3 {}
T {input stage 82/28 um: 110 um of hv gate on the buffer output} 0 -160 0 0 0.2 0.2 {}
T {stage 3 315/105 um: drives the 780 um final-stage gate, so the gate edges stay near 150 ps at slow_hot} 400 -200 0 0 0.2 0.2 {}
T {final stage 480/300 um: skewed toward the NMOS so the switch turns off in 136 ps (80 to 20%) at slow_hot; same input width as a 520/260 stage} 600 -160 0 0 0.2 0.2 {}
T {strobe replica of stage 3 at one quarter of its width, lightly loaded, so the strobe falls ahead of the gate} 600 240 0 0 0.2 0.2 {}
T {two inverters restore the polarity of n3 and set the strobe lead} 600 270 0 0 0.2 0.2 {}
T {wire estimates: 60 fF on the gate strap, 7 fF on the strobe line} 900 -340 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -280 0 0 {name=p2 lab=gate}
C {opin.sym} -200 -260 0 0 {name=p3 lab=strobe}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdrv}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.45u
w=82u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.37p ad=15.58p ps=125.28u pd=83.52u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=28u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.64p ad=5.32p ps=57.52u pd=28.76u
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
w=180u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.75p ad=34.2p ps=228.8u pd=183.04u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=60u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.8p ad=11.4p ps=121.52u pd=60.76u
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
w=315u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=69.825p ad=59.85p ps=372.82u pd=319.56u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3
l=0.45u
w=105u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29.925p ad=19.95p ps=159.78u pd=106.52u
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
w=480u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=102.6p ad=91.2p ps=546.84u pd=486.08u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN4
l=0.45u
w=300u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=66.5p ad=57p ps=355.32u pd=304.56u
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
w=80u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.4p ad=15.2p ps=161.52u pd=80.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=MN5
l=0.45u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.16p ad=12.16p ps=64.76u pd=64.76u
}
C {lab_pin.sym} 580 340 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 580 460 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 620 310 0 1 {name=l43 lab=vdrv}
C {lab_pin.sym} 620 340 0 1 {name=l44 lab=vdrv}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=replica}
C {lab_pin.sym} 620 430 0 1 {name=l46 lab=replica}
C {lab_pin.sym} 620 460 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 490 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 370 0 1 {name=l51 lab=strobe}
C {lab_pin.sym} 1200 430 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -260 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -290 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 1000 -230 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 340 0 0 {name=MP6
l=0.45u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.2p ad=7.6p ps=81.52u pd=40.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=MN6
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.08p ad=6.08p ps=32.76u pd=32.76u
}
C {lab_pin.sym} 780 340 0 0 {name=l61 lab=replica}
C {lab_pin.sym} 780 460 0 0 {name=l62 lab=replica}
C {lab_pin.sym} 820 310 0 1 {name=l63 lab=vdrv}
C {lab_pin.sym} 820 340 0 1 {name=l64 lab=vdrv}
C {lab_pin.sym} 820 370 0 1 {name=l65 lab=replica_n}
C {lab_pin.sym} 820 430 0 1 {name=l66 lab=replica_n}
C {lab_pin.sym} 820 460 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 490 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 340 0 0 {name=MP7
l=0.45u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.2p ad=7.6p ps=81.52u pd=40.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 460 0 0 {name=MN7
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.08p ad=6.08p ps=32.76u pd=32.76u
}
C {lab_pin.sym} 980 340 0 0 {name=l71 lab=replica_n}
C {lab_pin.sym} 980 460 0 0 {name=l72 lab=replica_n}
C {lab_pin.sym} 1020 310 0 1 {name=l73 lab=vdrv}
C {lab_pin.sym} 1020 340 0 1 {name=l74 lab=vdrv}
C {lab_pin.sym} 1020 370 0 1 {name=l75 lab=strobe}
C {lab_pin.sym} 1020 430 0 1 {name=l76 lab=strobe}
C {lab_pin.sym} 1020 460 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 490 0 1 {name=l78 lab=vss}
