* calibration logic smoke test in d_cosim
.include cal_logic.inc

.param tclk = {1/915e6}
.param tick = {16*tclk}
.param trelease = 10n

* SUPPLY
vlog vlog 0 {vlog}

* STIMULUS
vclk clk_src 0 pulse(0 {vlog} {tclk/2} 40p 40p {tclk/2 - 40p} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vlog})
rrst rst_src rst_n 1k

* Search ticks 4 to 8 fall near trelease + 4*tick to trelease + 8*tick. Each decision is held for
* half a tick either side, so decisions 0 1 0 0 1 leave the code at 10110.
vdec dec_src 0 pwl(0 0 {trelease + 4.5*tick} 0 {trelease + 4.5*tick + 100p} {vlog}
+ {trelease + 5.5*tick} {vlog} {trelease + 5.5*tick + 100p} 0
+ {trelease + 7.5*tick} 0 {trelease + 7.5*tick + 100p} {vlog}
+ {trelease + 8.5*tick} {vlog} {trelease + 8.5*tick + 100p} 0)
rdec dec_src decision 1k

* DUT
xcal clk rst_n decision code4 code3 code2 code1 code0 done sample vlog 0 dialtune_cal_logic

* LOADS
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cdone done 0 5f
csample sample 0 5f

.control
set num_threads=1
save vlog clk rst_n decision code4 code3 code2 code1 code0 done sample
tran 20p 200n
let half = vlog[0]/2
meas tran done_s when v(done)=half rise=1
meas tran bit4 find v(code4) at=195n
meas tran bit3 find v(code3) at=195n
meas tran bit2 find v(code2) at=195n
meas tran bit1 find v(code1) at=195n
meas tran bit0 find v(code0) at=195n
let final_code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let done_ns = done_s*1e9
let code_ok = final_code eq 22

* SAMPLE PULSES
* One pulse in each of the 9 ticks from the release to done, and none after done.
let high = v(sample) gt half
let points = length(high)
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0
let sample_pulses = mean(rising)*(points - 1)
let sample_ok = abs(sample_pulses - 9) lt 0.5
print final_code done_ns code_ok sample_pulses sample_ok
.endc
.end
