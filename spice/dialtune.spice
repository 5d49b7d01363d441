* dialtune top level

.subckt dialtune rfin rfout vdd vdrv vlog vss clk decision code4 code3 code2 code1 code0

xbuffer rfin carrier vdrv vss dialtune_buffer
xdriver carrier gate strobe vdrv vss dialtune_driver
xswitch drain gate vss dialtune_switch
xbank drain code4 code3 code2 code1 code0 vdrv vlog vss dialtune_bank
xdetector drain strobe clk decision vdrv vlog vss dialtune_detector
xload drain vdd rfout vss dialtune_load

* drain strap wire estimate
xwire drain vss cap_cmim w=5.5u l=5.5u m=1

.ends
