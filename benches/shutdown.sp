shutdown current: VIN ramp with en low, a wake, shutdown, then settling with the clock at the pins
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param ten=1u toff=4u tfrom=11u tstop=13u

* VIN ramps with en low; the 1.2 V logic domain stays off; no .ic
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd} {toff} {vdd} {toff+0.5n} 0)
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V; a resistor, so the load does not pull the rail below ground before the wake
Rload vout 0 300k

* the gated clock rail and vout are pulled down in shutdown, so the current settles within a few
* microseconds; it is averaged over the last 2 us, with the clock still toggling at its pins
* largest step 0.2 ns, not the 0.1 ns of the other whole-rail benches (notes on the simulation stops):
* the figure is a leakage averaged long after the shutdown
.tran 1n {tstop} 0 0.2n
.save v(vout) i(Vin) v(vin_s) v(xdut.xdrv.vg) v(xdut.xdrv.vb2)
.csparam tfrom={tfrom} tstop={tstop} tmid={(tfrom+tstop)/2}

.control
run
meas tran iavg avg i(Vin) from=$&tfrom to=$&tstop
meas tran ifirst avg i(Vin) from=$&tfrom to=$&tmid
meas tran ilast avg i(Vin) from=$&tmid to=$&tstop
meas tran vg_late avg v(xdut.xdrv.vg) from=$&tfrom to=$&tstop
meas tran vout_late avg v(vout) from=$&tfrom to=$&tstop
meas tran vb2_late avg v(xdut.xdrv.vb2) from=$&tfrom to=$&tstop
let i_off_na = -iavg*1e9
let i_drift_na = (ilast - ifirst)*1e9
print i_off_na i_drift_na vg_late vout_late vb2_late
.endc
.end
