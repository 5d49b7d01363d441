v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit branch: 60.5 fF cap_cmim over a 44 um sg13_hv switch, so the bank at code 31 keeps a Q of 40 at slow_hot (72 at typical, bank_step, extracted); 22 um gave 18} 0 -560 0 0 0.25 0.25 {}
T {binary weights by repeated unit capacitors and by finger count, so every branch has the same Ron C} 0 -530 0 0 0.25 0.25 {}
T {fixed 9 x 9 um: keeps the zero-voltage code above 4 at the fast and hot crossings and below 20 at slow_cold} 0 -500 0 0 0.25 0.25 {}
T {level shifters: 4 um hv pull-downs against 1 um by 1 um hv pull-ups, so 1.08 V of vlog overcomes 2.2 V of vdrv at -40 C} 0 -470 0 0 0.25 0.25 {}
T {gate inverters 8/4 um: charge the MSB gate (about 3 pF) in about 4 ns, inside one 17.5 ns decision tick} 0 -440 0 0 0.25 0.25 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=drain}
C {ipin.sym} -300 -540 0 0 {name=p2 lab=code4}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=code3}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 -460 0 0 {name=p6 lab=code0}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=vdrv}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=vlog}
C {iopin.sym} -300 -400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C0
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
C {lab_pin.sym} -200 -230 0 1 {name=lf1 lab=drain}
C {lab_pin.sym} -200 -170 0 1 {name=lf2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} -20 0 0 0 {name=la1_0 lab=code0}
C {lab_pin.sym} -20 100 0 0 {name=la2_0 lab=code0}
C {lab_pin.sym} 20 -30 0 1 {name=la3_0 lab=vlog}
C {lab_pin.sym} 20 0 0 1 {name=la4_0 lab=vlog}
C {lab_pin.sym} 20 30 0 1 {name=la5_0 lab=off0}
C {lab_pin.sym} 20 70 0 1 {name=la6_0 lab=off0}
C {lab_pin.sym} 20 100 0 1 {name=la7_0 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=la8_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPB0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNB0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 80 0 0 0 {name=lb1_0 lab=off0}
C {lab_pin.sym} 80 100 0 0 {name=lb2_0 lab=off0}
C {lab_pin.sym} 120 -30 0 1 {name=lb3_0 lab=vlog}
C {lab_pin.sym} 120 0 0 1 {name=lb4_0 lab=vlog}
C {lab_pin.sym} 120 30 0 1 {name=lb5_0 lab=on0}
C {lab_pin.sym} 120 70 0 1 {name=lb6_0 lab=on0}
C {lab_pin.sym} 120 100 0 1 {name=lb7_0 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=lb8_0 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPL0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MNL0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 180 200 0 0 {name=lc1_0 lab=shift0}
C {lab_pin.sym} 180 300 0 0 {name=lc2_0 lab=on0}
C {lab_pin.sym} 220 170 0 1 {name=lc3_0 lab=vdrv}
C {lab_pin.sym} 220 200 0 1 {name=lc4_0 lab=vdrv}
C {lab_pin.sym} 220 230 0 1 {name=lc5_0 lab=shift_n0}
C {lab_pin.sym} 220 270 0 1 {name=lc6_0 lab=shift_n0}
C {lab_pin.sym} 220 300 0 1 {name=lc7_0 lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=lc8_0 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPM0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MNM0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 280 200 0 0 {name=ld1_0 lab=shift_n0}
C {lab_pin.sym} 280 300 0 0 {name=ld2_0 lab=off0}
C {lab_pin.sym} 320 170 0 1 {name=ld3_0 lab=vdrv}
C {lab_pin.sym} 320 200 0 1 {name=ld4_0 lab=vdrv}
C {lab_pin.sym} 320 230 0 1 {name=ld5_0 lab=shift0}
C {lab_pin.sym} 320 270 0 1 {name=ld6_0 lab=shift0}
C {lab_pin.sym} 320 300 0 1 {name=ld7_0 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=ld8_0 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPG0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.04p ad=3.04p ps=16.76u pd=16.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNG0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 380 200 0 0 {name=le1_0 lab=shift_n0}
C {lab_pin.sym} 380 300 0 0 {name=le2_0 lab=shift_n0}
C {lab_pin.sym} 420 170 0 1 {name=le3_0 lab=vdrv}
C {lab_pin.sym} 420 200 0 1 {name=le4_0 lab=vdrv}
C {lab_pin.sym} 420 230 0 1 {name=le5_0 lab=gate0}
C {lab_pin.sym} 420 270 0 1 {name=le6_0 lab=gate0}
C {lab_pin.sym} 420 300 0 1 {name=le7_0 lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=le8_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MS0
l=0.45u
w=44u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.72p ad=8.36p ps=89.52u pd=44.76u
}
C {lab_pin.sym} 180 500 0 0 {name=lg1_0 lab=gate0}
C {lab_pin.sym} 220 470 0 1 {name=lg2_0 lab=bottom0}
C {lab_pin.sym} 220 500 0 1 {name=lg3_0 lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=lg4_0 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CB0
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 370 0 1 {name=lh1_0 lab=drain}
C {lab_pin.sym} 200 430 0 1 {name=lh2_0 lab=bottom0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 580 0 0 0 {name=la1_1 lab=code1}
C {lab_pin.sym} 580 100 0 0 {name=la2_1 lab=code1}
C {lab_pin.sym} 620 -30 0 1 {name=la3_1 lab=vlog}
C {lab_pin.sym} 620 0 0 1 {name=la4_1 lab=vlog}
C {lab_pin.sym} 620 30 0 1 {name=la5_1 lab=off1}
C {lab_pin.sym} 620 70 0 1 {name=la6_1 lab=off1}
C {lab_pin.sym} 620 100 0 1 {name=la7_1 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=la8_1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 680 0 0 0 {name=lb1_1 lab=off1}
C {lab_pin.sym} 680 100 0 0 {name=lb2_1 lab=off1}
C {lab_pin.sym} 720 -30 0 1 {name=lb3_1 lab=vlog}
C {lab_pin.sym} 720 0 0 1 {name=lb4_1 lab=vlog}
C {lab_pin.sym} 720 30 0 1 {name=lb5_1 lab=on1}
C {lab_pin.sym} 720 70 0 1 {name=lb6_1 lab=on1}
C {lab_pin.sym} 720 100 0 1 {name=lb7_1 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=lb8_1 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPL1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNL1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 780 200 0 0 {name=lc1_1 lab=shift1}
C {lab_pin.sym} 780 300 0 0 {name=lc2_1 lab=on1}
C {lab_pin.sym} 820 170 0 1 {name=lc3_1 lab=vdrv}
C {lab_pin.sym} 820 200 0 1 {name=lc4_1 lab=vdrv}
C {lab_pin.sym} 820 230 0 1 {name=lc5_1 lab=shift_n1}
C {lab_pin.sym} 820 270 0 1 {name=lc6_1 lab=shift_n1}
C {lab_pin.sym} 820 300 0 1 {name=lc7_1 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=lc8_1 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPM1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNM1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 880 200 0 0 {name=ld1_1 lab=shift_n1}
C {lab_pin.sym} 880 300 0 0 {name=ld2_1 lab=off1}
C {lab_pin.sym} 920 170 0 1 {name=ld3_1 lab=vdrv}
C {lab_pin.sym} 920 200 0 1 {name=ld4_1 lab=vdrv}
C {lab_pin.sym} 920 230 0 1 {name=ld5_1 lab=shift1}
C {lab_pin.sym} 920 270 0 1 {name=ld6_1 lab=shift1}
C {lab_pin.sym} 920 300 0 1 {name=ld7_1 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=ld8_1 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MPG1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.04p ad=3.04p ps=16.76u pd=16.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNG1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 980 200 0 0 {name=le1_1 lab=shift_n1}
C {lab_pin.sym} 980 300 0 0 {name=le2_1 lab=shift_n1}
C {lab_pin.sym} 1020 170 0 1 {name=le3_1 lab=vdrv}
C {lab_pin.sym} 1020 200 0 1 {name=le4_1 lab=vdrv}
C {lab_pin.sym} 1020 230 0 1 {name=le5_1 lab=gate1}
C {lab_pin.sym} 1020 270 0 1 {name=le6_1 lab=gate1}
C {lab_pin.sym} 1020 300 0 1 {name=le7_1 lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=le8_1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MS1
l=0.45u
w=88u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.08p ad=16.72p ps=134.28u pd=89.52u
}
C {lab_pin.sym} 780 500 0 0 {name=lg1_1 lab=gate1}
C {lab_pin.sym} 820 470 0 1 {name=lg2_1 lab=bottom1}
C {lab_pin.sym} 820 500 0 1 {name=lg3_1 lab=vss}
C {lab_pin.sym} 820 530 0 1 {name=lg4_1 lab=vss}
T {2 units, each its own instance so that each draws its own mismatch like the drawn array} 780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CB1_0
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 1 {name=lh1_1_0 lab=drain}
C {lab_pin.sym} 800 430 0 1 {name=lh2_1_0 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 880 400 0 0 {name=CB1_1
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 370 0 1 {name=lh1_1_1 lab=drain}
C {lab_pin.sym} 880 430 0 1 {name=lh2_1_1 lab=bottom1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 1180 0 0 0 {name=la1_2 lab=code2}
C {lab_pin.sym} 1180 100 0 0 {name=la2_2 lab=code2}
C {lab_pin.sym} 1220 -30 0 1 {name=la3_2 lab=vlog}
C {lab_pin.sym} 1220 0 0 1 {name=la4_2 lab=vlog}
C {lab_pin.sym} 1220 30 0 1 {name=la5_2 lab=off2}
C {lab_pin.sym} 1220 70 0 1 {name=la6_2 lab=off2}
C {lab_pin.sym} 1220 100 0 1 {name=la7_2 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=la8_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 1280 0 0 0 {name=lb1_2 lab=off2}
C {lab_pin.sym} 1280 100 0 0 {name=lb2_2 lab=off2}
C {lab_pin.sym} 1320 -30 0 1 {name=lb3_2 lab=vlog}
C {lab_pin.sym} 1320 0 0 1 {name=lb4_2 lab=vlog}
C {lab_pin.sym} 1320 30 0 1 {name=lb5_2 lab=on2}
C {lab_pin.sym} 1320 70 0 1 {name=lb6_2 lab=on2}
C {lab_pin.sym} 1320 100 0 1 {name=lb7_2 lab=vss}
C {lab_pin.sym} 1320 130 0 1 {name=lb8_2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPL2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNL2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 1380 200 0 0 {name=lc1_2 lab=shift2}
C {lab_pin.sym} 1380 300 0 0 {name=lc2_2 lab=on2}
C {lab_pin.sym} 1420 170 0 1 {name=lc3_2 lab=vdrv}
C {lab_pin.sym} 1420 200 0 1 {name=lc4_2 lab=vdrv}
C {lab_pin.sym} 1420 230 0 1 {name=lc5_2 lab=shift_n2}
C {lab_pin.sym} 1420 270 0 1 {name=lc6_2 lab=shift_n2}
C {lab_pin.sym} 1420 300 0 1 {name=lc7_2 lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=lc8_2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MPM2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNM2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 1480 200 0 0 {name=ld1_2 lab=shift_n2}
C {lab_pin.sym} 1480 300 0 0 {name=ld2_2 lab=off2}
C {lab_pin.sym} 1520 170 0 1 {name=ld3_2 lab=vdrv}
C {lab_pin.sym} 1520 200 0 1 {name=ld4_2 lab=vdrv}
C {lab_pin.sym} 1520 230 0 1 {name=ld5_2 lab=shift2}
C {lab_pin.sym} 1520 270 0 1 {name=ld6_2 lab=shift2}
C {lab_pin.sym} 1520 300 0 1 {name=ld7_2 lab=vss}
C {lab_pin.sym} 1520 330 0 1 {name=ld8_2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPG2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.04p ad=3.04p ps=16.76u pd=16.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNG2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 1580 200 0 0 {name=le1_2 lab=shift_n2}
C {lab_pin.sym} 1580 300 0 0 {name=le2_2 lab=shift_n2}
C {lab_pin.sym} 1620 170 0 1 {name=le3_2 lab=vdrv}
C {lab_pin.sym} 1620 200 0 1 {name=le4_2 lab=vdrv}
C {lab_pin.sym} 1620 230 0 1 {name=le5_2 lab=gate2}
C {lab_pin.sym} 1620 270 0 1 {name=le6_2 lab=gate2}
C {lab_pin.sym} 1620 300 0 1 {name=le7_2 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=le8_2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MS2
l=0.45u
w=176u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41.8p ad=33.44p ps=223.8u pd=179.04u
}
C {lab_pin.sym} 1380 500 0 0 {name=lg1_2 lab=gate2}
C {lab_pin.sym} 1420 470 0 1 {name=lg2_2 lab=bottom2}
C {lab_pin.sym} 1420 500 0 1 {name=lg3_2 lab=vss}
C {lab_pin.sym} 1420 530 0 1 {name=lg4_2 lab=vss}
T {4 units, each its own instance so that each draws its own mismatch like the drawn array} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CB2_0
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 370 0 1 {name=lh1_2_0 lab=drain}
C {lab_pin.sym} 1400 430 0 1 {name=lh2_2_0 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1480 400 0 0 {name=CB2_1
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1480 370 0 1 {name=lh1_2_1 lab=drain}
C {lab_pin.sym} 1480 430 0 1 {name=lh2_2_1 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CB2_2
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 370 0 1 {name=lh1_2_2 lab=drain}
C {lab_pin.sym} 1560 430 0 1 {name=lh2_2_2 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1640 400 0 0 {name=CB2_3
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1640 370 0 1 {name=lh1_2_3 lab=drain}
C {lab_pin.sym} 1640 430 0 1 {name=lh2_2_3 lab=bottom2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNA3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 1780 0 0 0 {name=la1_3 lab=code3}
C {lab_pin.sym} 1780 100 0 0 {name=la2_3 lab=code3}
C {lab_pin.sym} 1820 -30 0 1 {name=la3_3 lab=vlog}
C {lab_pin.sym} 1820 0 0 1 {name=la4_3 lab=vlog}
C {lab_pin.sym} 1820 30 0 1 {name=la5_3 lab=off3}
C {lab_pin.sym} 1820 70 0 1 {name=la6_3 lab=off3}
C {lab_pin.sym} 1820 100 0 1 {name=la7_3 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=la8_3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MNB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 1880 0 0 0 {name=lb1_3 lab=off3}
C {lab_pin.sym} 1880 100 0 0 {name=lb2_3 lab=off3}
C {lab_pin.sym} 1920 -30 0 1 {name=lb3_3 lab=vlog}
C {lab_pin.sym} 1920 0 0 1 {name=lb4_3 lab=vlog}
C {lab_pin.sym} 1920 30 0 1 {name=lb5_3 lab=on3}
C {lab_pin.sym} 1920 70 0 1 {name=lb6_3 lab=on3}
C {lab_pin.sym} 1920 100 0 1 {name=lb7_3 lab=vss}
C {lab_pin.sym} 1920 130 0 1 {name=lb8_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPL3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNL3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 1980 200 0 0 {name=lc1_3 lab=shift3}
C {lab_pin.sym} 1980 300 0 0 {name=lc2_3 lab=on3}
C {lab_pin.sym} 2020 170 0 1 {name=lc3_3 lab=vdrv}
C {lab_pin.sym} 2020 200 0 1 {name=lc4_3 lab=vdrv}
C {lab_pin.sym} 2020 230 0 1 {name=lc5_3 lab=shift_n3}
C {lab_pin.sym} 2020 270 0 1 {name=lc6_3 lab=shift_n3}
C {lab_pin.sym} 2020 300 0 1 {name=lc7_3 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=lc8_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MPM3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MNM3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 2080 200 0 0 {name=ld1_3 lab=shift_n3}
C {lab_pin.sym} 2080 300 0 0 {name=ld2_3 lab=off3}
C {lab_pin.sym} 2120 170 0 1 {name=ld3_3 lab=vdrv}
C {lab_pin.sym} 2120 200 0 1 {name=ld4_3 lab=vdrv}
C {lab_pin.sym} 2120 230 0 1 {name=ld5_3 lab=shift3}
C {lab_pin.sym} 2120 270 0 1 {name=ld6_3 lab=shift3}
C {lab_pin.sym} 2120 300 0 1 {name=ld7_3 lab=vss}
C {lab_pin.sym} 2120 330 0 1 {name=ld8_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MPG3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.04p ad=3.04p ps=16.76u pd=16.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MNG3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 2180 200 0 0 {name=le1_3 lab=shift_n3}
C {lab_pin.sym} 2180 300 0 0 {name=le2_3 lab=shift_n3}
C {lab_pin.sym} 2220 170 0 1 {name=le3_3 lab=vdrv}
C {lab_pin.sym} 2220 200 0 1 {name=le4_3 lab=vdrv}
C {lab_pin.sym} 2220 230 0 1 {name=le5_3 lab=gate3}
C {lab_pin.sym} 2220 270 0 1 {name=le6_3 lab=gate3}
C {lab_pin.sym} 2220 300 0 1 {name=le7_3 lab=vss}
C {lab_pin.sym} 2220 330 0 1 {name=le8_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=MS3
l=0.45u
w=352u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.24p ad=66.88p ps=402.84u pd=358.08u
}
C {lab_pin.sym} 1980 500 0 0 {name=lg1_3 lab=gate3}
C {lab_pin.sym} 2020 470 0 1 {name=lg2_3 lab=bottom3}
C {lab_pin.sym} 2020 500 0 1 {name=lg3_3 lab=vss}
C {lab_pin.sym} 2020 530 0 1 {name=lg4_3 lab=vss}
T {8 units, each its own instance so that each draws its own mismatch like the drawn array} 1980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CB3_0
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 370 0 1 {name=lh1_3_0 lab=drain}
C {lab_pin.sym} 2000 430 0 1 {name=lh2_3_0 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2080 400 0 0 {name=CB3_1
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2080 370 0 1 {name=lh1_3_1 lab=drain}
C {lab_pin.sym} 2080 430 0 1 {name=lh2_3_1 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2160 400 0 0 {name=CB3_2
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2160 370 0 1 {name=lh1_3_2 lab=drain}
C {lab_pin.sym} 2160 430 0 1 {name=lh2_3_2 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2240 400 0 0 {name=CB3_3
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2240 370 0 1 {name=lh1_3_3 lab=drain}
C {lab_pin.sym} 2240 430 0 1 {name=lh2_3_3 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2320 400 0 0 {name=CB3_4
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2320 370 0 1 {name=lh1_3_4 lab=drain}
C {lab_pin.sym} 2320 430 0 1 {name=lh2_3_4 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CB3_5
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 370 0 1 {name=lh1_3_5 lab=drain}
C {lab_pin.sym} 2400 430 0 1 {name=lh2_3_5 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2480 400 0 0 {name=CB3_6
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2480 370 0 1 {name=lh1_3_6 lab=drain}
C {lab_pin.sym} 2480 430 0 1 {name=lh2_3_6 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 2560 400 0 0 {name=CB3_7
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2560 370 0 1 {name=lh1_3_7 lab=drain}
C {lab_pin.sym} 2560 430 0 1 {name=lh2_3_7 lab=bottom3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPA4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNA4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 2380 0 0 0 {name=la1_4 lab=code4}
C {lab_pin.sym} 2380 100 0 0 {name=la2_4 lab=code4}
C {lab_pin.sym} 2420 -30 0 1 {name=la3_4 lab=vlog}
C {lab_pin.sym} 2420 0 0 1 {name=la4_4 lab=vlog}
C {lab_pin.sym} 2420 30 0 1 {name=la5_4 lab=off4}
C {lab_pin.sym} 2420 70 0 1 {name=la6_4 lab=off4}
C {lab_pin.sym} 2420 100 0 1 {name=la7_4 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=la8_4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPB4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MNB4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=1.76u pd=1.76u
}
C {lab_pin.sym} 2480 0 0 0 {name=lb1_4 lab=off4}
C {lab_pin.sym} 2480 100 0 0 {name=lb2_4 lab=off4}
C {lab_pin.sym} 2520 -30 0 1 {name=lb3_4 lab=vlog}
C {lab_pin.sym} 2520 0 0 1 {name=lb4_4 lab=vlog}
C {lab_pin.sym} 2520 30 0 1 {name=lb5_4 lab=on4}
C {lab_pin.sym} 2520 70 0 1 {name=lb6_4 lab=on4}
C {lab_pin.sym} 2520 100 0 1 {name=lb7_4 lab=vss}
C {lab_pin.sym} 2520 130 0 1 {name=lb8_4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=MPL4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MNL4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 2580 200 0 0 {name=lc1_4 lab=shift4}
C {lab_pin.sym} 2580 300 0 0 {name=lc2_4 lab=on4}
C {lab_pin.sym} 2620 170 0 1 {name=lc3_4 lab=vdrv}
C {lab_pin.sym} 2620 200 0 1 {name=lc4_4 lab=vdrv}
C {lab_pin.sym} 2620 230 0 1 {name=lc5_4 lab=shift_n4}
C {lab_pin.sym} 2620 270 0 1 {name=lc6_4 lab=shift_n4}
C {lab_pin.sym} 2620 300 0 1 {name=lc7_4 lab=vss}
C {lab_pin.sym} 2620 330 0 1 {name=lc8_4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MPM4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=MNM4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 2680 200 0 0 {name=ld1_4 lab=shift_n4}
C {lab_pin.sym} 2680 300 0 0 {name=ld2_4 lab=off4}
C {lab_pin.sym} 2720 170 0 1 {name=ld3_4 lab=vdrv}
C {lab_pin.sym} 2720 200 0 1 {name=ld4_4 lab=vdrv}
C {lab_pin.sym} 2720 230 0 1 {name=ld5_4 lab=shift4}
C {lab_pin.sym} 2720 270 0 1 {name=ld6_4 lab=shift4}
C {lab_pin.sym} 2720 300 0 1 {name=ld7_4 lab=vss}
C {lab_pin.sym} 2720 330 0 1 {name=ld8_4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MPG4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.04p ad=3.04p ps=16.76u pd=16.76u
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MNG4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u
}
C {lab_pin.sym} 2780 200 0 0 {name=le1_4 lab=shift_n4}
C {lab_pin.sym} 2780 300 0 0 {name=le2_4 lab=shift_n4}
C {lab_pin.sym} 2820 170 0 1 {name=le3_4 lab=vdrv}
C {lab_pin.sym} 2820 200 0 1 {name=le4_4 lab=vdrv}
C {lab_pin.sym} 2820 230 0 1 {name=le5_4 lab=gate4}
C {lab_pin.sym} 2820 270 0 1 {name=le6_4 lab=gate4}
C {lab_pin.sym} 2820 300 0 1 {name=le7_4 lab=vss}
C {lab_pin.sym} 2820 330 0 1 {name=le8_4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MS4
l=0.45u
w=704u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=142.12p ad=133.76p ps=760.92u pd=716.16u
}
C {lab_pin.sym} 2580 500 0 0 {name=lg1_4 lab=gate4}
C {lab_pin.sym} 2620 470 0 1 {name=lg2_4 lab=bottom4}
C {lab_pin.sym} 2620 500 0 1 {name=lg3_4 lab=vss}
C {lab_pin.sym} 2620 530 0 1 {name=lg4_4 lab=vss}
T {16 units, each its own instance so that each draws its own mismatch like the drawn array} 2580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CB4_0
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 370 0 1 {name=lh1_4_0 lab=drain}
C {lab_pin.sym} 2600 430 0 1 {name=lh2_4_0 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2680 400 0 0 {name=CB4_1
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2680 370 0 1 {name=lh1_4_1 lab=drain}
C {lab_pin.sym} 2680 430 0 1 {name=lh2_4_1 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2760 400 0 0 {name=CB4_2
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2760 370 0 1 {name=lh1_4_2 lab=drain}
C {lab_pin.sym} 2760 430 0 1 {name=lh2_4_2 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2840 400 0 0 {name=CB4_3
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2840 370 0 1 {name=lh1_4_3 lab=drain}
C {lab_pin.sym} 2840 430 0 1 {name=lh2_4_3 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2920 400 0 0 {name=CB4_4
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2920 370 0 1 {name=lh1_4_4 lab=drain}
C {lab_pin.sym} 2920 430 0 1 {name=lh2_4_4 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CB4_5
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 370 0 1 {name=lh1_4_5 lab=drain}
C {lab_pin.sym} 3000 430 0 1 {name=lh2_4_5 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3080 400 0 0 {name=CB4_6
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3080 370 0 1 {name=lh1_4_6 lab=drain}
C {lab_pin.sym} 3080 430 0 1 {name=lh2_4_6 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3160 400 0 0 {name=CB4_7
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3160 370 0 1 {name=lh1_4_7 lab=drain}
C {lab_pin.sym} 3160 430 0 1 {name=lh2_4_7 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2640 540 0 0 {name=CB4_8
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2640 510 0 1 {name=lh1_4_8 lab=drain}
C {lab_pin.sym} 2640 570 0 1 {name=lh2_4_8 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2720 540 0 0 {name=CB4_9
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2720 510 0 1 {name=lh1_4_9 lab=drain}
C {lab_pin.sym} 2720 570 0 1 {name=lh2_4_9 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2800 540 0 0 {name=CB4_10
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 510 0 1 {name=lh1_4_10 lab=drain}
C {lab_pin.sym} 2800 570 0 1 {name=lh2_4_10 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2880 540 0 0 {name=CB4_11
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2880 510 0 1 {name=lh1_4_11 lab=drain}
C {lab_pin.sym} 2880 570 0 1 {name=lh2_4_11 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 2960 540 0 0 {name=CB4_12
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2960 510 0 1 {name=lh1_4_12 lab=drain}
C {lab_pin.sym} 2960 570 0 1 {name=lh2_4_12 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3040 540 0 0 {name=CB4_13
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3040 510 0 1 {name=lh1_4_13 lab=drain}
C {lab_pin.sym} 3040 570 0 1 {name=lh2_4_13 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3120 540 0 0 {name=CB4_14
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3120 510 0 1 {name=lh1_4_14 lab=drain}
C {lab_pin.sym} 3120 570 0 1 {name=lh2_4_14 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 3200 540 0 0 {name=CB4_15
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3200 510 0 1 {name=lh1_4_15 lab=drain}
C {lab_pin.sym} 3200 570 0 1 {name=lh2_4_15 lab=bottom4}
