whole rail regulating at code 16, 10 uA load, driver static
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param tstart=2u tlate=4.1u tstop=5u

* supplies through their source impedances
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 0.3u 0 0.35u {vdd})
Ren en_s en 1k

* level-shifter input static low; the stress bench toggles it
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V; a resistor, so the load does not pull the rail below ground before the wake
Rload vout 0 300k

* the rail starts at 2.95 V; the divider's VOUT discharge, on while en is low, takes it to about
* 2.67 V before en rises (notes on the benches' head start), so the first burst is a long one
.ic v(vout)=2.95
* largest step 0.1 ns (kit notes, simulation stops): at 0.2 ns this bench held its figures in
* bench runs, but stopped in the CI run of 2026-12-25 23:46 with the landed comparator (notes
* on the whole-rail benches at 0.2 ns)
.tran 1n {tstop} 0 0.1n
.save v(vout) v(cmp) i(Vin)

.csparam vhalf={vdd/2} tstart={tstart} tlate={tlate} tend={tstop*(1-1e-6)}

.control
* whole limit cycles from the first cmp rise after tstart to the first after tlate; the run pauses
* there (stop when, guarded resumes) rather than going on to tstop, which only bounds it: a window
* still open at tstop prints nothing, and so fails
stop when time > $&tlate
run
let ok = (time[length(time) - 1] gt tlate) and (time[length(time) - 1] lt tend)
let high = v(cmp)[length(time) - 1] gt vhalf
if ok and high
  delete all
  stop when v(cmp) < $&vhalf
  resume
  let ok = (v(cmp)[length(time) - 1] lt vhalf) and (time[length(time) - 1] lt tend)
end
if ok
  delete all
  stop when v(cmp) > $&vhalf
  resume
  let ok = (v(cmp)[length(time) - 1] gt vhalf) and (time[length(time) - 1] lt tend)
end

if ok
  meas tran t1 when v(cmp)=$&vhalf rise=1 td=$&tstart
  meas tran t2 when v(cmp)=$&vhalf rise=1 td=$&tlate
  meas tran vout_mean avg v(vout) from=$&t1 to=$&t2
  meas tran vmax max v(vout) from=$&t1 to=$&t2
  meas tran vmin min v(vout) from=$&t1 to=$&t2
  meas tran iin avg i(Vin) from=$&t1 to=$&t2
  let vout_mean_v = vout_mean
  let ripple_mv = (vmax - vmin)*1e3
  let iin_ua = -iin*1e6
  * shortest low time of cmp: from each fall in the window to the next rise; the loop ends at
  * the window's closing rise, and a measure that finds no edge stops it short, so prints nothing
  let gap = t2 - t1
  let t_at = t1
  let t_was = 0
  while (t_at lt tlate) and (t_at gt t_was)
    let t_was = t_at
    meas tran t_fall when v(cmp)=$&vhalf fall=1 td=$&t_at
    meas tran t_at when v(cmp)=$&vhalf rise=1 td=$&t_fall
    if t_at - t_fall lt gap
      let gap = t_at - t_fall
    end
  end
  let ok = t_at ge tlate
  let cmp_min_gap_ns = gap*1e9
  if ok
    print vout_mean_v ripple_mv iin_ua cmp_min_gap_ns
  end
end
.endc
.end
