* switch on-resistance
xsw d g 0 dialtune_switch
vg g 0 {vdrv}
vd d 0 0.05
.control
op
let ron = 0.05 / (-i(vd))
print ron
.endc
.end
