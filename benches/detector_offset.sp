* detector input-referred offset at the drain, by bisection on a held drain level

.param vdrain=0
.param period=1.0929n

* SUPPLIES
* The rails ramp in 100 ps, because the operating point with a mismatched latch already
* powered does not always converge at slow_cold.
vdrv vdrv 0 pwl(0 0 100p {vdrv})
vlog vlog 0 pwl(0 0 100p {vlog})

* STROBE REPLICA
vcarrier carrier 0 pulse(0 {vdrv} 0.2n 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
* While the switch is off the drain rises to about 3.5 times vdd and comes back, so the held
* level is reached through the divider and track-and-hold as in the amplifier.
vdrain drainsrc 0 {vdrain}
vswing drainswing drainsrc pulse(0 {3.5*vdd} 0.76n 180p 180p 20p {period})
rdrain drainswing drain 50

xdut drain strobe clk decision vdrv vlog 0 dialtune_detector

* SYNCHRONISER AND CLOCK INPUTS
xsynp syncb decision vlog vlog sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsynn syncb decision 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb clk vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkn clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_decision decision 0 5f
cwire_clk clk 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(decision) v(vlog)

.control
* The interval starts at +-250 mV, wide enough for the swing's settling residue plus mismatch,
* and is halved 8 times, so the answer is within 1 mV.
let low = -0.25
let high = 0.25
let step = 0
let failed = 0
while step < 8
  let middle = (low + high) / 2
  alterparam vdrain = $&middle
  reset
  tran 20p 4.5n
  let level_at_clk = -1
  let half = v(vlog)[length(v(vlog)) - 1] / 2
  * The power-up ramp can add a clk edge, so the read edge is the first after 3.6 ns.
  meas tran tsample when v(clk)=$&half td=3.6n rise=1
  meas tran level_at_clk find v(decision) at=tsample
  if level_at_clk lt -0.5
    let failed = 1
    break
  end
  if level_at_clk gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* An answer at either end of the interval means the flip was never bracketed.
if failed eq 0
  if low gt -0.25
    if high lt 0.25
      let offset_mv = 1000 * (low + high) / 2
      print offset_mv
    end
  end
end
.endc
.end
