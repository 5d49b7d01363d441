* detector polarity with the drain held at +20 mV and -20 mV

.param vdrain=20m
.param period=1.0929n

* SUPPLIES
vdrv vdrv 0 {vdrv}
vlog vlog 0 {vlog}

* STROBE REPLICA
vcarrier carrier 0 pulse(0 {vdrv} 0.2n 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
vdrain drainsrc 0 {vdrain}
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
.save v(strobe) v(clk) v(decision) v(drain) v(vlog)

.control
let results = vector(2)
let index = 0
foreach level 20m -20m
  alterparam vdrain=$level
  reset
  tran 2p 9n
  let half = v(vlog)[0] / 2
  meas tran tsample when v(clk)=$&half rise=6
  meas tran level_at_clk find v(decision) at=tsample
  let results[index] = level_at_clk gt half
  let index = index + 1
end
let decision_pos = results[0]
let decision_neg = results[1]
print decision_pos
print decision_neg
.endc
.end
