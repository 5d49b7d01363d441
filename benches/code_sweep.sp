* dialtune turn-on voltage against code, logic held

.include spice/dialtune.spice
.include spice/dialtune_load.spice

.param code=0

* SUPPLIES
* The rails ramp in 2 ns, because the operating point with the rails on fails at ss and -40 C.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdrv vdrv 0 pwl(0 0 2n {vdrv})
vvlog vlog 0 pwl(0 0 2n {vlog})

* CARRIER AND LOAD
vcarrier source 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
rsource source rfin 50
rload rfout 0 50

* HELD CODE
* Each bit is driven at vlog level through 1 kohm, as from a logic output.
vcode4 held4 0 pwl(0 0 2n {vlog*floor(code/16)})
vcode3 held3 0 pwl(0 0 2n {vlog*(floor(code/8)-2*floor(code/16))})
vcode2 held2 0 pwl(0 0 2n {vlog*(floor(code/4)-2*floor(code/8))})
vcode1 held1 0 pwl(0 0 2n {vlog*(floor(code/2)-2*floor(code/4))})
vcode0 held0 0 pwl(0 0 2n {vlog*(code-2*floor(code/2))})
rcode4 held4 code4 1k
rcode3 held3 code3 1k
rcode2 held2 code2 1k
rcode1 held1 code1 1k
rcode0 held0 code0 1k

xdut rfin rfout vdd vdrv vlog 0 clk decision code4 code3 code2 code1 code0 dialtune

* SWITCH THRESHOLD
xthreshold dth gth 0 0 sg13_hv_nmos w=1000u l=0.45u ng=40 as=197.5p ad=190p ps=1065.8u pd=1015.2u
vdth dth 0 0.1
vgth gth 0 0

.options method=gear
.control
dc vgth 0 1.5 5m
write vth.raw v(gth) i(vdth)
set appendwrite
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  save v(xdut.drain) v(xdut.gate) v(rfout)
  tran 10p 30n
  write sweep.raw v(xdut.drain) v(xdut.gate) v(rfout)
end
.endc
.end
