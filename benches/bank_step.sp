* dialtune bank: capacitance at 915 MHz against code, drain held at vdd

* SUPPLIES
vvdrv vdrv 0 {vdrv}
vvlog vlog 0 {vlog}
vhigh high 0 {vlog}

* BANKS AT CODES 0, 15, 16 AND 31
* Each code pin is driven from vlog or ground through 1 kohm.
vd0 d0 0 dc {vdd} ac 1
r0_4 c0_4 0 1k
r0_3 c0_3 0 1k
r0_2 c0_2 0 1k
r0_1 c0_1 0 1k
r0_0 c0_0 0 1k
xbank0 d0 c0_4 c0_3 c0_2 c0_1 c0_0 vdrv vlog 0 dialtune_bank

vd15 d15 0 dc {vdd} ac 1
r15_4 c15_4 0 1k
r15_3 c15_3 high 1k
r15_2 c15_2 high 1k
r15_1 c15_1 high 1k
r15_0 c15_0 high 1k
xbank15 d15 c15_4 c15_3 c15_2 c15_1 c15_0 vdrv vlog 0 dialtune_bank

vd16 d16 0 dc {vdd} ac 1
r16_4 c16_4 high 1k
r16_3 c16_3 0 1k
r16_2 c16_2 0 1k
r16_1 c16_1 0 1k
r16_0 c16_0 0 1k
xbank16 d16 c16_4 c16_3 c16_2 c16_1 c16_0 vdrv vlog 0 dialtune_bank

vd31 d31 0 dc {vdd} ac 1
r31_4 c31_4 high 1k
r31_3 c31_3 high 1k
r31_2 c31_2 high 1k
r31_1 c31_1 high 1k
r31_0 c31_0 high 1k
xbank31 d31 c31_4 c31_3 c31_2 c31_1 c31_0 vdrv vlog 0 dialtune_bank

.control
set num_threads=1
ac lin 1 915meg 915meg

* The source current is minus j omega C times the 1 V drive.
let omega = 2 * pi * 915e6
let c_code0_pf = -imag(i(vd0)) / omega * 1e12
let c_code15_pf = -imag(i(vd15)) / omega * 1e12
let c_code16_pf = -imag(i(vd16)) / omega * 1e12
let c_code31_pf = -imag(i(vd31)) / omega * 1e12
let step_ff = (c_code16_pf - c_code15_pf) * 1e3
let lsb_average_ff = (c_code31_pf - c_code0_pf) / 31 * 1e3
let q_code31 = imag(i(vd31)) / real(i(vd31))

* Code 31 less code 0 leaves the switched part, without the fixed capacitor.
let switched = i(vd31) - i(vd0)
let q_switched = imag(switched) / real(switched)
print c_code0_pf c_code15_pf c_code16_pf c_code31_pf
print step_ff lsb_average_ff q_code31 q_switched
.endc
.end
