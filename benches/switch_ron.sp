* dialtune switch: on-resistance at the corner's gate drive

xswitch drain gate vss dialtune_switch

* BIAS
* The drain is fed 10 mA, well inside the linear region, so v(drain) over the current is Ron.
vgate gate 0 {vdrv}
vvss vss 0 0
idrain 0 drain 10m

.control
op
let ron = v(drain) / 10m
echo "ron_ohm = $&ron"
let vds = 1000 * v(drain)
echo "vds_mv = $&vds"
.endc
.end
