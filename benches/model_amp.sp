* dialtune model: amplifier at a held code

.include spice/dialtune.spice
.include spice/dialtune_load.spice

.param code=16

* SUPPLIES
* The rails are on in the operating point, and the carrier starts from its mean, so the input
* buffer's coupling capacitor starts charged. With ramped rails it takes about 50 ns to settle.
* Only vlog ramps, in 1 ns, because the operating point does not converge with the latch powered.
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
vvlog vlog 0 pwl(0 0 1n {vlog})

* CARRIER AND LOAD
vcarrier pulsed 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
vmean source pulsed pwl(0 0.6 1p 0)
rsource source rfin 50
rload rfout 0 50

* HELD CODE
* Each bit is driven at vlog level through 1 kohm, as from a logic output.
vcode4 held4 0 {vlog*floor(code/16)}
vcode3 held3 0 {vlog*(floor(code/8)-2*floor(code/16))}
vcode2 held2 0 {vlog*(floor(code/4)-2*floor(code/8))}
vcode1 held1 0 {vlog*(floor(code/2)-2*floor(code/4))}
vcode0 held0 0 {vlog*(code-2*floor(code/2))}
rcode4 held4 code4 1k
rcode3 held3 code3 1k
rcode2 held2 code2 1k
rcode1 held1 code1 1k
rcode0 held0 code0 1k

xdut rfin rfout vdd vdrv vlog 0 clk decision code4 code3 code2 code1 code0 dialtune

* A 1 Tohm shunt on every node lets the operating point converge at fast_cold, where gmin and
* source stepping failed with the 63/23 um buffer. It draws picoamperes.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(rfout) v(vdd) i(vvdd) v(xdut.drain) v(xdut.gate)
tran 10p 30n
write amp.raw v(rfout) v(vdd) i(vvdd) v(xdut.drain) v(xdut.gate)
.endc
.end
