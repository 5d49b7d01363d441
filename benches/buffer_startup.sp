* dialtune buffer: bias settling after the driver supply ramp

* SUPPLIES
vvdd vdd 0 {vdd}
vvdrv vdrv 0 pwl(0 0 10n {vdrv})

* CARRIER
vcarrier source 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
rsource source rfin 50

* BUFFER WITH ITS PRODUCT LOAD
xbuffer rfin out vdrv 0 dialtune_buffer
xdriver out gate strobe vdrv 0 dialtune_driver
xswitch vdd gate 0 dialtune_switch
* detector strobe input stand-in
xstrobe strobe 0 cap_cmim w=5u l=5u m=1

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 120n
write startup.raw v(out) v(xbuffer.bias) v(vdrv)
.endc
.end
