* detector divider tap error referred to the drain, with the drain swinging as in the amplifier

.param period=1.0929n
.param tstep={0.5n+18*period}

* SUPPLIES
vdrv vdrv 0 {vdrv}
vlog vlog 0 {vlog}

* STROBE REPLICA
vcarrier carrier 0 pulse(0 {vdrv} 0.2n 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
* The swing starts as the strobe rises and is back at the drain level about 180 ps before the
* strobe falls, so the taps are read with the drain still. Its mean is vdd above the level, as
* in the amplifier. The level steps from 0 to 100 mV in the strobe-low half period after the
* eighteenth sample.
vlevel drainlevel 0 pwl(0 0 {tstep} 0 {tstep+50p} 0.1)
vswing drainswing drainlevel pulse(0 {vdd*period/300p} 0.76n 160p 160p 140p {period})
rdrain drainswing drain 50

xdut drain strobe clk decision vdrv vlog 0 dialtune_detector

* LOADS
xsynp syncb decision vlog vlog sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsynn syncb decision 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb clk vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkn clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_decision decision 0 5f
cwire_clk clk 0 10f

.option method=gear reltol=1e-4
.save v(strobe) v(drain) v(xdut.tapd) v(xdut.tapr)

.control
tran 20p 22.5n
let tstep = 0.5e-9 + 18 * 1.0929e-9

* SAMPLES AROUND THE STEP
* The error is read at the strobe's falling 0.7 V crossing, as 4 times the tap difference less
* the drain.
let tlast = tstep - 1.0929e-9
let tbefore = -1
let tafter = -1
meas tran tbefore when v(strobe)=0.7 fall=1 td=$&tlast
meas tran tafter when v(strobe)=0.7 fall=1 td=$&tstep
let error = 4 * (v(xdut.tapd) - v(xdut.tapr)) - v(drain)
meas tran error_before find error at=$&tbefore
meas tran error_after find error at=$&tafter

if tbefore gt 0
  if tafter gt tstep
    let divider_error_mv = 1000 * error_before
    let divider_step_mv = 1000 * (error_after - error_before)
    print divider_error_mv
    print divider_step_mv
  end
end
.endc
.end
