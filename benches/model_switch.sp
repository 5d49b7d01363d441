* dialtune model: switch channel and output capacitance

* CHANNEL
* The gate is swept with the drain at 0.1 V, the drain level of the amp bench's threshold.
xchannel dch gch 0 dialtune_switch
vdch dch 0 0.1
vgch gch 0 0

* OUTPUT CAPACITANCE
* The drain ramps at 0.1 V/ns with the gate held at ground, so each source's current over
* the slope is a capacitance: the drain source gives Coss and the gate source Cgd.
xoff doff goff 0 dialtune_switch
vdoff doff 0 pwl(0 -0.3 1n -0.3 41n 3.7)
vgoff goff 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
dc vgch 0 2.4 10m
write channel.raw v(gch) i(vdch)
save v(doff) i(vdoff) i(vgoff)
tran 20p 41n
write coss.raw v(doff) i(vdoff) i(vgoff)
.endc
.end
