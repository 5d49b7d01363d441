* detector polarity and decision timing with the drain stepped between +20 mV and -20 mV

.param period=1.0929n
.param tneg={1.0n+5*period}
.param tpos={1.0n+9*period}
.param edge=50p

* SUPPLIES
vdrv vdrv 0 {vdrv}
vlog vlog 0 {vlog}

* STROBE REPLICA
vcarrier carrier 0 pulse(0 {vdrv} 0.2n 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
* Both steps fall in the middle of the tracking phase, while the strobe is high.
vdrain drainsrc 0 pwl(0 20m {tneg} 20m {tneg+edge} -20m {tpos} -20m {tpos+edge} 20m)
rdrain drainsrc drain 50

xdut drain strobe clk decision vdrv vlog 0 dialtune_detector

* SYNCHRONISER AND CLOCK INPUTS
xsynp syncb decision vlog vlog sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsynn syncb decision 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb clk vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkn clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_decision decision 0 5f
cwire_clk clk 0 10f

.option method=gear reltol=1e-4
.save v(strobe) v(clk) v(decision) v(vlog)

.control
tran 2p 13.5n
let half = v(vlog)[0] / 2
let period = 1.0929e-9
let tneg = 1.0e-9 + 5 * period
let tpos = 1.0e-9 + 9 * period

* HELD LEVELS
* Each level is read at the last clk rise before the next drain step, four cycles after the previous one.
let tread = tneg - period / 2
meas tran tclk_pos when v(clk)=$&half rise=1 td=$&tread
meas tran level_pos find v(decision) at=$&tclk_pos
let tread = tpos - period / 2
meas tran tclk_neg when v(clk)=$&half rise=1 td=$&tread
meas tran level_neg find v(decision) at=$&tclk_neg
let decision_pos = level_pos gt half
let decision_neg = level_neg gt half

* SETUP AND HOLD AT THE SYNCHRONISER
* The decision taken at a strobe fall must settle before the clk rise that follows the next strobe fall,
* and must not move before the clk rise that follows its own strobe fall.
meas tran tsample_fall when v(strobe)=0.7 fall=1 td=$&tneg
meas tran tnext_fall when v(strobe)=0.7 fall=2 td=$&tneg
meas tran tsettle_fall when v(decision)=$&half fall=1 td=$&tsample_fall
meas tran tclk_take_fall when v(clk)=$&half rise=1 td=$&tnext_fall
meas tran tclk_prior_fall when v(clk)=$&half rise=1 td=$&tsample_fall
meas tran tsample_rise when v(strobe)=0.7 fall=1 td=$&tpos
meas tran tnext_rise when v(strobe)=0.7 fall=2 td=$&tpos
meas tran tsettle_rise when v(decision)=$&half rise=1 td=$&tsample_rise
meas tran tclk_take_rise when v(clk)=$&half rise=1 td=$&tnext_rise
meas tran tclk_prior_rise when v(clk)=$&half rise=1 td=$&tsample_rise

let margin_fall = tclk_take_fall - tsettle_fall
let margin_rise = tclk_take_rise - tsettle_rise
let decision_margin_ps = 1e12 * margin_fall
if margin_rise lt margin_fall
  let decision_margin_ps = 1e12 * margin_rise
end
let hold_fall = tsettle_fall - tclk_prior_fall
let hold_rise = tsettle_rise - tclk_prior_rise
let decision_hold_ps = 1e12 * hold_fall
if hold_rise lt hold_fall
  let decision_hold_ps = 1e12 * hold_rise
end
let settle_fall_ps = 1e12 * (tsettle_fall - tsample_fall)
let settle_rise_ps = 1e12 * (tsettle_rise - tsample_rise)

print decision_pos
print decision_neg
print decision_margin_ps
print decision_hold_ps
print settle_fall_ps
print settle_rise_ps
.endc
.end
