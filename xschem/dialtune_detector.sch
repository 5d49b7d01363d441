v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=drain}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=strobe}
C {opin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p4 lab=decision}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdrv}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vlog}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {DIVIDER} -300 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=drain}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=dtop1}
T {divider unit 2 x 16 um, 8 squares: 3 over 1 gives 1:4, 32 um2 halves the ratio spread of 1 x 8 um} -60 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R2
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 230 0 1 {name=l3 lab=dtop1}
C {lab_pin.sym} 0 290 0 1 {name=l4 lab=dtop2}
T {divider unit 2 x 16 um, 8 squares: 3 over 1 gives 1:4, 32 um2 halves the ratio spread of 1 x 8 um} -60 185 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R3
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 490 0 1 {name=l5 lab=dtop2}
C {lab_pin.sym} 0 550 0 1 {name=l6 lab=tapd}
T {divider unit 2 x 16 um, 8 squares: 3 over 1 gives 1:4, 32 um2 halves the ratio spread of 1 x 8 um} -60 445 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R4
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 750 0 1 {name=l7 lab=tapd}
C {lab_pin.sym} 0 810 0 1 {name=l8 lab=vss}
T {divider unit 2 x 16 um, 8 squares: 3 over 1 gives 1:4, 32 um2 halves the ratio spread of 1 x 8 um} -60 705 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R5
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=rtop1}
T {replica unit, same size, so the reference sees the same source impedance} 340 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 400 260 0 0 {name=R6
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 230 0 1 {name=l11 lab=rtop1}
C {lab_pin.sym} 400 290 0 1 {name=l12 lab=rtop2}
T {replica unit, same size, so the reference sees the same source impedance} 340 185 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 400 520 0 0 {name=R7
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 490 0 1 {name=l13 lab=rtop2}
C {lab_pin.sym} 400 550 0 1 {name=l14 lab=tapr}
T {replica unit, same size, so the reference sees the same source impedance} 340 445 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 400 780 0 0 {name=R8
w=2u
l=16u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 750 0 1 {name=l15 lab=tapr}
C {lab_pin.sym} 400 810 0 1 {name=l16 lab=vss}
T {replica unit, same size, so the reference sees the same source impedance} 340 705 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1
model=cap_cmim
w=8.12u
l=8.12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=drain}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=tapd}
T {top leg 8.12 um: the drawn tap wiring completes the bottom leg, and this size nulls the tap error at 0.8 V (detector_divider, extracted)} 740 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=C2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 230 0 1 {name=l19 lab=tapd}
C {lab_pin.sym} 800 290 0 1 {name=l20 lab=vss}
T {bottom leg unit} 740 185 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=C3
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l21 lab=tapd}
C {lab_pin.sym} 800 550 0 1 {name=l22 lab=vss}
T {bottom leg unit} 740 445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5
model=cap_cmim
w=8.12u
l=8.12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=tapr}
T {replica top leg, same as C1} 1140 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C6
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 230 0 1 {name=l27 lab=tapr}
C {lab_pin.sym} 1200 290 0 1 {name=l28 lab=vss}
T {replica bottom unit} 1140 185 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C7
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 490 0 1 {name=l29 lab=tapr}
C {lab_pin.sym} 1200 550 0 1 {name=l30 lab=vss}
T {replica bottom unit} 1140 445 0 0 0.16 0.16 {}
T {TRACK AND HOLD} 1300 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M1
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.28p ad=1.52p ps=14.28u pd=9.52u
}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=tapd}
C {lab_pin.sym} 1620 30 0 1 {name=l34 lab=held}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=strobe}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
T {hold switch 8 um: about 280 ohm at 2 V gate, so its lag and its spread over corners stay small} 1540 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M2
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.28p ad=1.52p ps=14.28u pd=9.52u
}
C {lab_pin.sym} 1620 230 0 1 {name=l37 lab=tapr}
C {lab_pin.sym} 1620 290 0 1 {name=l38 lab=holdr}
C {lab_pin.sym} 1580 260 0 0 {name=l39 lab=strobe}
C {lab_pin.sym} 1620 260 0 1 {name=l40 lab=vss}
T {matches M1 so injection is common mode} 1540 185 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C9
model=cap_cmim
w=5.6u
l=5.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 490 0 1 {name=l41 lab=held}
C {lab_pin.sym} 1600 550 0 1 {name=l42 lab=vss}
T {hold cap, 48 fF, about twice the latch input} 1540 445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=C10
model=cap_cmim
w=5.6u
l=5.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 750 0 1 {name=l43 lab=holdr}
C {lab_pin.sym} 1600 810 0 1 {name=l44 lab=vss}
T {reference hold cap} 1540 705 0 0 0.16 0.16 {}
T {LATCH CLOCK ON VDRV} 1700 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M3
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u
}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 lab=vdrv}
C {lab_pin.sym} 2020 30 0 1 {name=l46 lab=strobeb}
C {lab_pin.sym} 1980 0 0 0 {name=l47 lab=strobe}
C {lab_pin.sym} 2020 0 0 1 {name=l48 lab=vdrv}
T {skewed up for a fast strobeb rise, 3 um NMOS starts the reset in time at ss and 105 C} 1940 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=M4
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {lab_pin.sym} 2020 230 0 1 {name=l49 lab=strobeb}
C {lab_pin.sym} 2020 290 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l51 lab=strobe}
C {lab_pin.sym} 2020 260 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=M5
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u
}
C {lab_pin.sym} 2020 490 0 1 {name=l53 lab=vdrv}
C {lab_pin.sym} 2020 550 0 1 {name=l54 lab=latchclk}
C {lab_pin.sym} 1980 520 0 0 {name=l55 lab=strobeb}
C {lab_pin.sym} 2020 520 0 1 {name=l56 lab=vdrv}
T {skewed down: releases the reset quickly} 1940 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 780 0 0 {name=M6
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u
}
C {lab_pin.sym} 2020 750 0 1 {name=l57 lab=latchclk}
C {lab_pin.sym} 2020 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1980 780 0 0 {name=l59 lab=strobeb}
C {lab_pin.sym} 2020 780 0 1 {name=l60 lab=vss}
T {STRONGARM ON VLOG} 2100 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M7
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u
}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 lab=vlog}
C {lab_pin.sym} 2420 30 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=strobe}
C {lab_pin.sym} 2420 0 0 1 {name=l64 lab=vlog}
T {tail: hv on the strobe itself, 48 um so a 5 mV input resolves within the strobe-low phase at ss, -40 C, 1.08 V} 2340 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=M8
l=0.18u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.28p ps=18.88u pd=14.28u
}
C {lab_pin.sym} 2420 230 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 2420 290 0 1 {name=l66 lab=legd}
C {lab_pin.sym} 2380 260 0 0 {name=l67 lab=held}
C {lab_pin.sym} 2420 260 0 1 {name=l68 lab=vlog}
T {input: 2.16 um2 for 2.1 mV threshold sigma, short L so slow_cold decides in time (its length mismatch sets most of the offset)} 2340 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=M9
l=0.18u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.28p ps=18.88u pd=14.28u
}
C {lab_pin.sym} 2420 490 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 2420 550 0 1 {name=l70 lab=legr}
C {lab_pin.sym} 2380 520 0 0 {name=l71 lab=holdr}
C {lab_pin.sym} 2420 520 0 1 {name=l72 lab=vlog}
T {input, reference side} 2340 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=M10
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u
}
C {lab_pin.sym} 2420 750 0 1 {name=l73 lab=legd}
C {lab_pin.sym} 2420 810 0 1 {name=l74 lab=outr}
C {lab_pin.sym} 2380 780 0 0 {name=l75 lab=outd}
C {lab_pin.sym} 2420 780 0 1 {name=l76 lab=vlog}
T {cross-coupled PMOS, minimum L: 0.25 um leaves no decision at slow_cold} 2340 705 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=M11
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u
}
C {lab_pin.sym} 2420 1010 0 1 {name=l77 lab=legr}
C {lab_pin.sym} 2420 1070 0 1 {name=l78 lab=outd}
C {lab_pin.sym} 2380 1040 0 0 {name=l79 lab=outr}
C {lab_pin.sym} 2420 1040 0 1 {name=l80 lab=vlog}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M12
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u
}
C {lab_pin.sym} 2820 -30 0 1 {name=l81 lab=outr}
C {lab_pin.sym} 2820 30 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l83 lab=outd}
C {lab_pin.sym} 2820 0 0 1 {name=l84 lab=vss}
T {cross-coupled NMOS, pulls the losing side down, minimum L for slow_cold} 2740 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=M13
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u
}
C {lab_pin.sym} 2820 230 0 1 {name=l85 lab=outd}
C {lab_pin.sym} 2820 290 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2780 260 0 0 {name=l87 lab=outr}
C {lab_pin.sym} 2820 260 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 520 0 0 {name=M14
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 2820 490 0 1 {name=l89 lab=outr}
C {lab_pin.sym} 2820 550 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2780 520 0 0 {name=l91 lab=latchclk}
C {lab_pin.sym} 2820 520 0 1 {name=l92 lab=vss}
T {reset: hv, gate on the delayed strobe} 2740 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 780 0 0 {name=M15
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 2820 750 0 1 {name=l93 lab=outd}
C {lab_pin.sym} 2820 810 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2780 780 0 0 {name=l95 lab=latchclk}
C {lab_pin.sym} 2820 780 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 520 0 0 {name=M16
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 3220 490 0 1 {name=l97 lab=legd}
C {lab_pin.sym} 3220 550 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3180 520 0 0 {name=l99 lab=latchclk}
C {lab_pin.sym} 3220 520 0 1 {name=l100 lab=vss}
T {leg reset removes the last decision from the legs} 3140 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 780 0 0 {name=M17
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 3220 750 0 1 {name=l101 lab=legr}
C {lab_pin.sym} 3220 810 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3180 780 0 0 {name=l103 lab=latchclk}
C {lab_pin.sym} 3220 780 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1040 0 0 {name=M40
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 3220 1010 0 1 {name=l389 lab=outd}
C {lab_pin.sym} 3220 1070 0 1 {name=l390 lab=outr}
C {lab_pin.sym} 3180 1040 0 0 {name=l391 lab=latchclk}
C {lab_pin.sym} 3220 1040 0 1 {name=l392 lab=vss}
T {equalizers: the reset alone leaves the last winner high at ss and 105 C} 3140 965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1300 0 0 {name=M41
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u
}
C {lab_pin.sym} 3220 1270 0 1 {name=l393 lab=legd}
C {lab_pin.sym} 3220 1330 0 1 {name=l394 lab=legr}
C {lab_pin.sym} 3180 1300 0 0 {name=l395 lab=latchclk}
C {lab_pin.sym} 3220 1300 0 1 {name=l396 lab=vss}
T {NAND SR LATCH AND OUTPUT} 3700 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M18
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
C {lab_pin.sym} 4020 -30 0 1 {name=l301 lab=vlog}
C {lab_pin.sym} 4020 30 0 1 {name=l302 lab=setb}
C {lab_pin.sym} 3980 0 0 0 {name=l303 lab=outr}
C {lab_pin.sym} 4020 0 0 1 {name=l304 lab=vlog}
T {input inverters keep the latch load off the StrongARM outputs} 3940 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 260 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 4020 230 0 1 {name=l305 lab=setb}
C {lab_pin.sym} 4020 290 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 3980 260 0 0 {name=l307 lab=outr}
C {lab_pin.sym} 4020 260 0 1 {name=l308 lab=vss}
T {strong pull-down, the set edge is the fast one} 3940 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=M20
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u
}
C {lab_pin.sym} 4020 490 0 1 {name=l309 lab=vlog}
C {lab_pin.sym} 4020 550 0 1 {name=l310 lab=resetb}
C {lab_pin.sym} 3980 520 0 0 {name=l311 lab=outd}
C {lab_pin.sym} 4020 520 0 1 {name=l312 lab=vlog}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 780 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 4020 750 0 1 {name=l313 lab=resetb}
C {lab_pin.sym} 4020 810 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 3980 780 0 0 {name=l315 lab=outd}
C {lab_pin.sym} 4020 780 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4420 -30 0 1 {name=l317 lab=vlog}
C {lab_pin.sym} 4420 30 0 1 {name=l318 lab=q}
C {lab_pin.sym} 4380 0 0 0 {name=l319 lab=setb}
C {lab_pin.sym} 4420 0 0 1 {name=l320 lab=vlog}
T {2 um: q and qb must flip before the reset at ss, -40 C} 4340 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 260 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4420 230 0 1 {name=l321 lab=vlog}
C {lab_pin.sym} 4420 290 0 1 {name=l322 lab=q}
C {lab_pin.sym} 4380 260 0 0 {name=l323 lab=qb}
C {lab_pin.sym} 4420 260 0 1 {name=l324 lab=vlog}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 520 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4420 490 0 1 {name=l325 lab=q}
C {lab_pin.sym} 4420 550 0 1 {name=l326 lab=nandq}
C {lab_pin.sym} 4380 520 0 0 {name=l327 lab=setb}
C {lab_pin.sym} 4420 520 0 1 {name=l328 lab=vss}
T {series pair, 2 um each} 4340 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 780 0 0 {name=M25
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4420 750 0 1 {name=l329 lab=nandq}
C {lab_pin.sym} 4420 810 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 4380 780 0 0 {name=l331 lab=qb}
C {lab_pin.sym} 4420 780 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4820 -30 0 1 {name=l333 lab=vlog}
C {lab_pin.sym} 4820 30 0 1 {name=l334 lab=qb}
C {lab_pin.sym} 4780 0 0 0 {name=l335 lab=resetb}
C {lab_pin.sym} 4820 0 0 1 {name=l336 lab=vlog}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=M27
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4820 230 0 1 {name=l337 lab=vlog}
C {lab_pin.sym} 4820 290 0 1 {name=l338 lab=qb}
C {lab_pin.sym} 4780 260 0 0 {name=l339 lab=q}
C {lab_pin.sym} 4820 260 0 1 {name=l340 lab=vlog}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 520 0 0 {name=M28
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4820 490 0 1 {name=l341 lab=qb}
C {lab_pin.sym} 4820 550 0 1 {name=l342 lab=nandqb}
C {lab_pin.sym} 4780 520 0 0 {name=l343 lab=resetb}
C {lab_pin.sym} 4820 520 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 780 0 0 {name=M29
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 4820 750 0 1 {name=l345 lab=nandqb}
C {lab_pin.sym} 4820 810 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 4780 780 0 0 {name=l347 lab=q}
C {lab_pin.sym} 4820 780 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 5220 -30 0 1 {name=l349 lab=vlog}
C {lab_pin.sym} 5220 30 0 1 {name=l350 lab=decision}
C {lab_pin.sym} 5180 0 0 0 {name=l351 lab=q}
C {lab_pin.sym} 5220 0 0 1 {name=l352 lab=vlog}
T {output buffer for the synchroniser} 5140 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 260 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 5220 230 0 1 {name=l353 lab=decision}
C {lab_pin.sym} 5220 290 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 5180 260 0 0 {name=l355 lab=q}
C {lab_pin.sym} 5220 260 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 520 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 5220 490 0 1 {name=l357 lab=vlog}
C {lab_pin.sym} 5220 550 0 1 {name=l358 lab=qdummy}
C {lab_pin.sym} 5180 520 0 0 {name=l359 lab=qb}
C {lab_pin.sym} 5220 520 0 1 {name=l360 lab=vlog}
T {dummy: keeps q and qb loaded alike} 5140 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 780 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 5220 750 0 1 {name=l361 lab=qdummy}
C {lab_pin.sym} 5220 810 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 5180 780 0 0 {name=l363 lab=qb}
C {lab_pin.sym} 5220 780 0 1 {name=l364 lab=vss}
T {CLK AT VLOG} 5700 -600 0 0 0.16 0.16 {}
T {clk rises on the strobe fall, so the synchroniser takes each decision one carrier period after its sample} 5540 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=M34
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 5620 -30 0 1 {name=l365 lab=vlog}
C {lab_pin.sym} 5620 30 0 1 {name=l366 lab=clkb}
C {lab_pin.sym} 5580 0 0 0 {name=l367 lab=strobe}
C {lab_pin.sym} 5620 0 0 1 {name=l368 lab=vlog}
T {hv: gate sees vdrv; 4 um keeps the strobe load down} 5540 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 260 0 0 {name=M35
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 5620 230 0 1 {name=l369 lab=clkb}
C {lab_pin.sym} 5620 290 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 5580 260 0 0 {name=l371 lab=strobe}
C {lab_pin.sym} 5620 260 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 520 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 5620 490 0 1 {name=l373 lab=vlog}
C {lab_pin.sym} 5620 550 0 1 {name=l374 lab=clkm}
C {lab_pin.sym} 5580 520 0 0 {name=l375 lab=clkb}
C {lab_pin.sym} 5620 520 0 1 {name=l376 lab=vlog}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 780 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 5620 750 0 1 {name=l377 lab=clkm}
C {lab_pin.sym} 5620 810 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 5580 780 0 0 {name=l379 lab=clkb}
C {lab_pin.sym} 5620 780 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=M38
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} 6020 -30 0 1 {name=l381 lab=vlog}
C {lab_pin.sym} 6020 30 0 1 {name=l382 lab=clk}
C {lab_pin.sym} 5980 0 0 0 {name=l383 lab=clkm}
C {lab_pin.sym} 6020 0 0 1 {name=l384 lab=vlog}
T {drives the logic's clock tree} 5940 -75 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 260 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 6020 230 0 1 {name=l385 lab=clk}
C {lab_pin.sym} 6020 290 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 5980 260 0 0 {name=l387 lab=clkm}
C {lab_pin.sym} 6020 260 0 1 {name=l388 lab=vss}
