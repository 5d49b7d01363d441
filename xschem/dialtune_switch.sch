v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {40 fingers of 25 um: 1.0 mm sets Ron near 2.1 ohm at a 2.0 V gate, few wide fingers keep the extracted netlist small} 60 -120 0 0 0.2 0.2 {}
T {as, ad, ps, pd as drawn: drain on the 20 inner strips of 0.38 um, source on 19 inner strips and two 0.34 um end strips} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=1000u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=197.5p ad=190p ps=1065.8u pd=1015.2u
}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=drain}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=gate}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
