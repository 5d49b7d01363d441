* detector input-referred offset at the drain, by bisection on a held drain level

.param vdrain=0
.param period=1.0929n
.param tapd0=0
.param tapr0=0
.param tail0=0
.param q0=0

* SUPPLIES
vdrv vdrv 0 {vdrv}
vlog vlog 0 {vlog}

* STROBE REPLICA
* Every run starts at the end of the tracking half period, after the drain swing and with the
* latch reset, which is the phase at which the state is carried from run to run.
vcarrier carrier 0 pulse(0 {vdrv} 20p 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
* While the switch is off the drain rises to about 3.5 times vdd and comes back, so the held
* level is reached through the divider and track-and-hold as in the amplifier.
vdrain drainsrc 0 {vdrain}
vswing drainswing drainsrc pulse(0 {3.5*vdd} {20p+period/2+14p} 180p 180p 20p {period})
rdrain drainswing drain 50

xdut drain strobe clk decision vdrv vlog 0 dialtune_detector

* DIVIDER STATE
* The divider settles with a time constant of about 3 ns, so each run starts from the tap
* levels that the previous run ended with, moved by the change of the held drain level. The
* hold capacitors follow the taps through the closed switches. The StrongARM's tail floats
* during the reset and discharges slowly, so it is carried too, and the SR latch starts with
* the previous decision.
.ic v(xdut.tapd)={tapd0} v(xdut.tapr)={tapr0} v(xdut.tail)={tail0} v(xdut.q)={q0} v(xdut.qb)={vlog-q0}

* SYNCHRONISER AND CLOCK INPUTS
xsynp syncb decision vlog vlog sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsynn syncb decision 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb clk vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkn clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_decision decision 0 5f
cwire_clk clk 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(decision) v(vlog) v(xdut.tapd) v(xdut.tapr) v(xdut.tail) v(xdut.q)

.control
let low = -0.25
let high = 0.25
let middle = 0
let previous = 0
let step = 0
let failed = 0
let cycles = 16
let tstop = 0
let tread = 0
let tcarry = 0
let tapd_start = 0
let tapr_start = 0
let tail_start = 0
let q_start = 0
let period = 1.0929e-9

* SEARCH
* The interval is +-250 mV, halved 8 times, so the answer is within 1 mV. The first run
* starts unsettled and lasts 16 carrier cycles (about 5 divider time constants). Every later
* run starts from the state that the one before ended in and lasts 3 cycles. Each run reads
* the decision of its second last sample at the clk rise after the last strobe fall, as the
* logic does.
while step < 8
  let middle = (low + high) / 2
  alterparam vdrain = $&middle
  let tapd_start = tapd_start + (middle - previous) / 4
  alterparam tapd0 = $&tapd_start
  alterparam tapr0 = $&tapr_start
  alterparam tail0 = $&tail_start
  alterparam q0 = $&q_start
  reset
  let tstop = cycles * period + 20e-12
  tran 20p $&tstop
  let half = v(vlog)[0] / 2
  let tread = 20e-12 + (cycles - 1) * period
  let tcarry = cycles * period
  let tsample = -1
  let level_at_clk = -1
  let tapd_end = -1
  let tapr_end = -1
  let tail_end = -1
  let q_end = -1
  meas tran tsample when v(clk)=$&half td=$&tread rise=1
  meas tran level_at_clk find v(decision) at=tsample
  meas tran tapd_end find v(xdut.tapd) at=$&tcarry
  meas tran tapr_end find v(xdut.tapr) at=$&tcarry
  meas tran tail_end find v(xdut.tail) at=$&tcarry
  meas tran q_end find v(xdut.q) at=$&tcarry
  if tsample lt 0
    let failed = 1
    break
  end
  if level_at_clk lt -0.5
    let failed = 1
    break
  end
  if tail_end lt -0.5
    let failed = 1
    break
  end
  if q_end lt -0.5
    let failed = 1
    break
  end
  if level_at_clk gt half
    let high = middle
  else
    let low = middle
  end
  let previous = middle
  let tapd_start = tapd_end
  let tapr_start = tapr_end
  let tail_start = tail_end
  let q_start = q_end
  let cycles = 3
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
