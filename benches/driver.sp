* dialtune driver: conduction duty and final-stage edges

.include spice/dialtune_load.spice

* SUPPLIES
* The rails ramp in 10 ns as in the amplifier, because the operating point of the held
* detector latch does not always converge with the supplies on at t = 0.
vvdd vdd 0 pwl(0 0 10n {vdd})
vvdrv vdrv 0 pwl(0 0 10n {vdrv})
vvlog vlog 0 pwl(0 0 10n {vlog})

* CARRIER
vcarrier source 0 pulse(0 1.2 0 80p 80p 466.5p 1.0929n)
rsource source rfin 50

* POWER PATH AT MID CODE
xbuffer rfin carrier vdrv 0 dialtune_buffer
xdriver carrier gate strobe vdrv 0 dialtune_driver
xswitch drain gate 0 dialtune_switch
xbank drain vlog 0 0 0 0 vdrv vlog 0 dialtune_bank
xload drain vdd rfout 0 dialtune_load
rload rfout 0 50

xdetector drain strobe clk decision vdrv vlog 0 dialtune_detector

* THRESHOLD SWEEP
xthreshold dth gth 0 0 sg13_hv_nmos w=1000u l=0.45u ng=40 as=197.5p ad=190p ps=1065.8u pd=1015.2u
vdth dth 0 0.1
vgth gth 0 0

.options method=trap
.control
dc vgth 0 1.5 5m
write vth.raw v(gth) i(vdth)
save v(gate) v(strobe) v(vdrv)
tran 10p 80n
write driver.raw v(gate) v(strobe) v(vdrv)
.endc
.end
