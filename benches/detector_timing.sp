* detector sampling instant against the strobe's falling edge

.param period=1.0929n
.param vlogrun={vlog}
.param tzero=3.5n
.param vstart=0.6

* SUPPLIES
vdrv vdrv 0 {vdrv}
vlog vlog 0 {vlogrun}

* STROBE REPLICA
vcarrier carrier 0 pulse(0 {vdrv} 0.2n 80p 80p {period/2-80p} {period})
rcarrier carrier strobein 50
xstrp strobe strobein vdrv vdrv sg13_hv_pmos w=24u l=0.45u ng=6 as=4.08p ad=3.42p ps=36.76u pd=24.28u
xstrn strobe strobein 0 0 sg13_hv_nmos w=10u l=0.45u ng=4 as=2.4p ad=1.9p ps=20.2u pd=11.52u

* DRAIN
* The drain falls at 5 V/ns through 0 V at tzero and is held at -0.6 V after the ramp.
* It starts from 0 V and rises to vstart in the first nanosecond, because the operating point with the drain
* at +0.6 V does not converge at ss and -40 C.
vdrain drainsrc 0 pwl(0 0 0.2n 0 0.7n {vstart} {tzero-vstart/5e9} {vstart} {tzero+vstart/5e9} {-vstart})
rdrain drainsrc drain 10

xdut drain strobe clk decision vdrv vlog 0 dialtune_detector

* SYNCHRONISER AND CLOCK INPUTS
xsynp syncb decision vlog vlog sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsynn syncb decision 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb clk vlog vlog sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkn clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_decision decision 0 5f
cwire_clk clk 0 10f

.option method=gear reltol=1e-4
.save v(strobe) v(drain) v(decision) v(vlog)

.control
* Loop variables are made before the first analysis, so they stay visible in every later plot.
let failed = 0
let edge_time = 0
let vlog_corner = 0
let delays = vector(3)
let supplies = vector(3)
let pass = 0
let supply = 0
let early = 0
let late = 0
let early_actual = 0
let late_actual = 0
let middle = 0
let when = 0
let tread = 0
let step = 0

* STROBE REFERENCE
* The third falling edge of the strobe is the one the drain ramp is placed against.
tran 1p 3.6n
let tedge = -1
meas tran tedge when v(strobe)=0.7 fall=3
if tedge lt 0
  let failed = 1
end
let edge_time = tedge
let vlog_corner = v(vlog)[0]

* SEARCH
* For each supply the ramp is moved in 8 halvings over +-150 ps, about 1.2 ps resolution.
let supplies[0] = vlog_corner
let supplies[1] = 1.08
let supplies[2] = 1.32
while pass lt 3
  if failed eq 0
    let supply = supplies[pass]
    alterparam vlogrun = $&supply
    let early = -150e-12
    let late = 150e-12
    let early_actual = 0
    let late_actual = 0
    let step = 0
    while step lt 8
      let middle = (early + late) / 2
      let when = edge_time + middle
      alterparam tzero = $&when
      reset
      tran 2p 4.6n
      let tfall = -1
      let tcross = -1
      let level = -1
      meas tran tfall when v(strobe)=0.7 fall=3
      meas tran tcross when v(drain)=0 fall=1
      let tread = tfall + 1.0n
      meas tran level find v(decision) at=$&tread
      if tfall lt 0
        let failed = 1
      end
      if tcross lt 0
        let failed = 1
      end
      if level lt -0.5
        let failed = 1
      end
      if failed eq 1
        break
      end
      * decision 1 means the drain was still above 0 V when it was sampled
      if level gt supply / 2
        let late = middle
        let late_actual = tcross - tfall
      else
        let early = middle
        let early_actual = tcross - tfall
      end
      let step = step + 1
    end
    if early le -150e-12
      let failed = 1
    end
    if late ge 150e-12
      let failed = 1
    end
    let delays[pass] = (early_actual + late_actual) / 2
  end
  let pass = pass + 1
end

if failed eq 0
  let sample_delay_ps = 1e12 * delays[0]
  let sample_shift_ps = 1e12 * (delays[1] - delays[2])
  print sample_delay_ps
  print sample_shift_ps
end
.endc
.end
