whole rail regulating at code 16 into 20 uA, driver static
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param rload=150k tstart=2u tlate=3.8u tstop=5u

* VIN and en are up from the operating point
Vin vin_s 0 {vdd}
Rin vin_s vin 0.5
Ven en_s 0 {vdd}
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 20 uA at 3.0 V
Rload vout 0 {rload}

* the rail starts just below its threshold with every other node at its operating point, so it
* regulates from the first burst and its limit cycle has settled by 2 us at every corner; after a
* wake the limit cycle settles only some 6 us after en at slow (notes on the efficiency windows)
.ic v(vout)=2.95
* largest step 0.1 ns, as the model bench's rail run: at 0.2 ns a boost latch's edge stopped a
* wake of this deck at fast (kit notes on stops)
.tran 1n {tstop} 0 0.1n
.save v(vout) v(cmp) i(Vin) v(vin_s)
.csparam vhalf={vdd/2} tstart={tstart} tlate={tlate} tend={tstop*(1-1e-6)} rload={rload}

.control
* efficiency over whole limit cycles, from the first cmp rise after tstart to the first after
* tlate: output power into the load against power from VIN. The run pauses at the window's end
* (stop when, guarded resumes); tstop only bounds it, and a window still open there prints nothing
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
  let pout = v(vout)*v(vout)/rload
  let pin = -i(Vin)*v(vin_s)
  meas tran pout_avg avg pout from=$&t1 to=$&t2
  meas tran pin_avg avg pin from=$&t1 to=$&t2
  let eta_pct = 100*pout_avg/pin_avg
  let pin_uw = pin_avg*1e6
  let pout_uw = pout_avg*1e6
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
    print eta_pct pin_uw pout_uw cmp_min_gap_ns
  end
end
.endc
.end
