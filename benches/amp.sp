* dialtune calibrated amplifier

.include spice/dialtune.spice
.include spice/dialtune_load.spice
.include benches/cal_logic.inc

* SUPPLIES
* All three rails ramp in 10 ns, and reset is released at the end of the ramp.
vvdd vdd 0 pwl(0 0 10n {vdd})
vvdrv vdrv 0 pwl(0 0 10n {vdrv})
vvlog vlog 0 pwl(0 0 10n {vlog})
vreset rst_n 0 pwl(0 0 10n 0 10.05n {vlog})

* CARRIER AND LOAD
vcarrier source 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
rsource source rfin 50
rload rfout 0 50

* AMPLIFIER AND CALIBRATION
xdut rfin rfout vdd vdrv vlog 0 clk decision code4 code3 code2 code1 code0 dialtune
xcal clk rst_n decision code4 code3 code2 code1 code0 done sample vlog 0 dialtune_cal_logic

* SWITCH THRESHOLD
* A copy of the switch device at 0.1 V drain gives the gate voltage at 100 nA per square. Its
* gate ramps slowly through the same transient, because the co-simulated logic can't be run by a
* second analysis in the same deck. The kit device stands in for the drawn cell, whose 40 extracted
* fingers have the same DC curve and would double the transistor count of the deck.
xthreshold dth gth 0 0 sg13_hv_nmos w=1000u l=0.45u ng=40 as=197.5p ad=190p ps=1065.8u pd=1015.2u
vdth dth 0 0.1
vgth gth 0 pwl(0 0 240n 1.5)

* Trapezoidal integration: gear stopped on a too-small step at fast_cold just after reset.
.options method=trap
.control
save v(rfout) v(xdut.drain) v(xdut.gate) v(xdut.strobe) v(rst_n) v(done) v(vdd) v(vdrv) v(vlog) i(vvdd) i(vvdrv) i(vvlog) v(code4) v(code3) v(code2) v(code1) v(code0) v(gth) i(vdth)
+ v(xdut.xload.choke) v(xdut.xload.series) v(xdut.xload.series_r) l.xdut.xload.lchoke#branch l.xdut.xload.lseries#branch
+ v(xdut.xdetector.tapd) v(xdut.xdetector.tapr) v(xdut.xdetector.held) v(xdut.xdetector.holdr)
tran 10p 240n

write amp.raw v(rfout) v(xdut.drain) v(xdut.gate) v(xdut.strobe) v(rst_n) v(done) v(vdd) v(vdrv) v(vlog) i(vvdd) i(vvdrv) i(vvlog) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xload.choke) v(xdut.xload.series) v(xdut.xload.series_r) l.xdut.xload.lchoke#branch l.xdut.xload.lseries#branch
+ v(xdut.xdetector.tapd) v(xdut.xdetector.tapr) v(xdut.xdetector.held) v(xdut.xdetector.holdr)
write vth.raw v(gth) i(vdth)
.endc
.end
