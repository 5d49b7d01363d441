* dialtune model: drain admittances at 915 MHz

.param bias=0.8

* SUPPLIES
vvdrv vdrv 0 {vdrv}
vvlog vlog 0 {vlog}

* BANK AT CODE 0 AND AT EACH SINGLE BIT
* Code pins are listed MSB first. The branches are in parallel, so any code is code 0 plus the
* bits that it sets.
vbank0 bank0 0 dc {bias} ac 1
xbank0 bank0 0 0 0 0 0 vdrv vlog 0 dialtune_bank
vbank1 bank1 0 dc {bias} ac 1
xbank1 bank1 0 0 0 0 vlog vdrv vlog 0 dialtune_bank
vbank2 bank2 0 dc {bias} ac 1
xbank2 bank2 0 0 0 vlog 0 vdrv vlog 0 dialtune_bank
vbank4 bank4 0 dc {bias} ac 1
xbank4 bank4 0 0 vlog 0 0 vdrv vlog 0 dialtune_bank
vbank8 bank8 0 dc {bias} ac 1
xbank8 bank8 0 vlog 0 0 0 vdrv vlog 0 dialtune_bank
vbank16 bank16 0 dc {bias} ac 1
xbank16 bank16 vlog 0 0 0 0 vdrv vlog 0 dialtune_bank

* DETECTOR, TRACKING
vdetector detector 0 dc {bias} ac 1
xdetector detector vdrv clk decision vdrv vlog 0 dialtune_detector

* CAPACITORS OF THE TOP LEVEL AND THE LOAD NETWORK
vwire wire 0 dc {bias} ac 1
xwire wire 0 cap_cmim w={wire_w} l={wire_l} m=1
vseries series 0 dc 0 ac 1
xseries series 0 cap_cmim w={series_w} l={series_l} m=1
vshunt shunt 0 dc 0 ac 1
xshunt shunt 0 cap_cmim w={shunt_w} l={shunt_l} m=1

.control
set num_threads=1
foreach level 0.7 0.8 0.9
  alterparam bias = $level
  reset
  ac lin 1 915meg 915meg
  echo "bias = $level"
  print i(vbank0) i(vbank1) i(vbank2) i(vbank4) i(vbank8) i(vbank16)
  print i(vdetector) i(vwire) i(vseries) i(vshunt)
end
.endc
.end
