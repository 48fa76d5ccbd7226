shutdown current after a long sleep: VIN ramp with en low, every other pin static, 40 ms
.include ../cells/adaptrail.spice
.include rail_pins.inc
.param tfrom=30m tstop=40m

* VIN ramps in 1 us with en low and stays there; no .ic
* the ramp is written in 100 ns pieces: ngspice takes a short step after each corner, where one
* step of 100 ns or more across the power-up stops the run (notes on the boost latches in a
* long shutdown)
Vin vin_s 0 pwl(0 0 100n {0.1*vdd} 200n {0.2*vdd} 300n {0.3*vdd} 400n {0.4*vdd} 500n {0.5*vdd}
+ 600n {0.6*vdd} 700n {0.7*vdd} 800n {0.8*vdd} 900n {0.9*vdd} 1u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 0
Ren en_s en 1k
Vinp in_s 0 0
Rinp in_s in 1k

* the clock rests at its pins, ck low and ckb high, so a 2 us step serves over tens of milliseconds
Vck ck_s 0 0
Rck ck_s ck 100
Rckb vin_s ckb 100

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
Rload vout 0 300k

* a latch held only by leakage drifts over milliseconds, so the figure is the mean of the last
* 10 ms of a 40 ms sleep, with the boost latches' nodes at its end
.tran 10n {tstop} 0 2u
.save i(Vin) i(Vck) i(Ven) i(Vinp) i(Vtest) i(Vref)
.save v(xdut.xdrv.xbo1.ya) v(xdut.xdrv.xbo1.yb) v(xdut.xdrv.xbo2.ya) v(xdut.xdrv.xbo2.yb)
.csparam tfrom={tfrom} tstop={tstop} tmid={(tfrom+tstop)/2}

.control
run

* every source's current into the IP: VIN's with ckb's and trim4's, and the other pins'
let iip = -(i(Vin) + i(Vck) + i(Ven) + i(Vinp) + i(Vtest) + i(Vref))
meas tran iavg avg iip from=$&tfrom to=$&tstop
meas tran ifirst avg iip from=$&tfrom to=$&tmid
meas tran ilast avg iip from=$&tmid to=$&tstop
meas tran ya1_v find v(xdut.xdrv.xbo1.ya) at=$&tstop
meas tran yb1_v find v(xdut.xdrv.xbo1.yb) at=$&tstop
meas tran ya2_v find v(xdut.xdrv.xbo2.ya) at=$&tstop
meas tran yb2_v find v(xdut.xdrv.xbo2.yb) at=$&tstop
let i_sleep_na = iavg*1e9
let i_sleep_drift_na = (ilast - ifirst)*1e9
print i_sleep_na i_sleep_drift_na ya1_v yb1_v ya2_v yb2_v
.endc
.end
