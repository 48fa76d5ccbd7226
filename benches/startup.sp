wake from shutdown with VLOGIC off, 10 uA load
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param ten=0.3u tramp=2u treg=0.3u tstop=10u

* VIN ramps with en low; the 1.2 V logic domain stays off
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V; a resistor, so the load does not pull the rail below ground before the wake
Rload vout 0 300k

* largest step 0.2 ns: with the comparator that decides once, every figure of this bench moved
* by under a tenth of its margin between 0.1 and 0.2 ns at each corner, and no run stopped
* (notes on the whole-rail benches at 0.2 ns); a larger step lets a Newton iterate diverge at
* an edge (kit notes)
.tran 1n {tstop} 0 0.2n
.save v(vout) v(cmp)
.csparam vhalf={vdd/2} ten={ten} tramp={ten+tramp} treg={treg} tend={tstop*(1-1e-6)}

.control
* the run pauses at cmp edges (stop when, guarded resumes): at the first fall of cmp later than
* tramp after the wake (VOUT at its upper threshold), then, treg later, over two whole limit
* cycles; the second one's mean is the final value, and the run ends with it. tstop only bounds
* the run: one that has not settled by then prints nothing, and so fails
stop when time > $&tramp
run
let ok = (time[length(time) - 1] gt tramp) and (time[length(time) - 1] lt tend)
let high = v(cmp)[length(time) - 1] gt vhalf
if ok and not high
  delete all
  stop when v(cmp) > $&vhalf
  resume
  let ok = (v(cmp)[length(time) - 1] gt vhalf) and (time[length(time) - 1] lt tend)
end
if ok
  delete all
  stop when v(cmp) < $&vhalf
  resume
  let ok = (v(cmp)[length(time) - 1] lt vhalf) and (time[length(time) - 1] lt tend)
end
if ok
  let tfrom = time[length(time) - 1] + treg
  delete all
  stop when time > $&tfrom
  resume
  let ok = (time[length(time) - 1] gt tfrom) and (time[length(time) - 1] lt tend)
end
* two whole cycles from the first rise after tfrom: a fall first if cmp is high, then three rises
let k = 0
while k lt 3
  if ok and v(cmp)[length(time) - 1] gt vhalf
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
  let k = k + 1
end

if ok
  meas tran tf0 when v(cmp)=$&vhalf rise=1 td=$&tfrom
  meas tran tf1 when v(cmp)=$&vhalf rise=2 td=$&tfrom
  meas tran tf2 when v(cmp)=$&vhalf rise=3 td=$&tfrom
  meas tran vprev avg v(vout) from=$&tf0 to=$&tf1
  meas tran vfinal avg v(vout) from=$&tf1 to=$&tf2
  meas tran vlow min v(vout) from=$&tf0 to=$&tf2
  meas tran vhigh max v(vout) from=$&tf0 to=$&tf2
  * enable to VOUT first within 2 % of the final value
  let vband = 0.98*vfinal
  meas tran tin when v(vout)=$&vband rise=1
  * settled: both cycles lie within the band, their means agree within a quarter of it, and VOUT
  * entered the band before them
  let ok = (vlow gt vband) and (vhigh lt 1.02*vfinal) and (abs(vfinal - vprev) lt 0.005*vfinal) and (tin lt tf0)
end
if ok
  let t_settle_us = (tin - ten)*1e6
  let vfinal_v = vfinal
  print t_settle_us vfinal_v
end
.endc
.end
