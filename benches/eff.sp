whole rail regulating at code 16 into 20 uA, driver static
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param rload=150k tstart=2u tstop=5u

Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 0.3u 0 0.35u {vdd})
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 20 uA at 3.0 V
Rload vout 0 {rload}

* the rail starts at 2.95 V; the divider's VOUT discharge, on while en is low, takes it to about
* 2.67 V before en rises (notes on the benches' head start); at 20 uA the first burst ends near 1.6 us
.ic v(vout)=2.95
.tran 1n {tstop} 0 0.1n
.save v(vout) v(cmp) i(Vin) v(vin_s)
.csparam vhalf={vdd/2} tstart={tstart} tstop={tstop} rload={rload}

.control
run

* efficiency over whole limit cycles: output power into the load against power from VIN
let tw = tstop - 1.2u
meas tran t1 when v(cmp)=$&vhalf rise=1 td=$&tstart
meas tran t2 when v(cmp)=$&vhalf rise=1 td=$&tw
let pout = v(vout)*v(vout)/rload
let pin = -i(Vin)*v(vin_s)
meas tran pout_avg avg pout from=$&t1 to=$&t2
meas tran pin_avg avg pin from=$&t1 to=$&t2
let eta_pct = 100*pout_avg/pin_avg
let pin_uw = pin_avg*1e6
let pout_uw = pout_avg*1e6
print eta_pct pin_uw pout_uw
.endc
.end
