* dialtune model: gate edges of the driver into the switch

.include spice/dialtune_load.spice

* SUPPLIES
* The rails are on in the operating point, and the carrier starts from its mean, so the input
* buffer's coupling capacitor starts charged. With ramped rails it takes about 50 ns to settle.
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
vvlog vlog 0 {vlog}

* CARRIER
vcarrier pulsed 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
vmean source pulsed pwl(0 0.6 1p 0)
rsource source rfin 50

* POWER PATH AT CODE 16
* The drain swings as in the amplifier, so the gate sees the switch's Miller charge. The
* strobe carries a small capacitor in place of the detector, whose load does not reach the gate.
xbuffer rfin carrier vdrv 0 dialtune_buffer
xdriver carrier gate strobe vdrv 0 dialtune_driver
xswitch drain gate 0 dialtune_switch
xbank drain vlog 0 0 0 0 vdrv vlog 0 dialtune_bank
xload drain vdd rfout 0 dialtune_load
rload rfout 0 50
xstrobe strobe 0 cap_cmim w=5u l=5u m=1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(gate) v(vdrv)
tran 10p 30n
write driver.raw v(gate) v(vdrv)
.endc
.end
