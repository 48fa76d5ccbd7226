shutdown current: VIN ramp with en low, a wake, shutdown, then settling with the clock at the pins
.include ../cells/adaptrail.spice
.include rail_pins.inc
.param ten=1u toff=4u tstill=8u tlate=400u tstop=402u

* VIN ramps with en low; the 1.2 V logic domain stays off; no .ic
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd} {toff} {vdd} {toff+0.5n} 0)
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V; a resistor, so the load does not pull the rail below ground before the wake
Rload vout 0 300k

* The gated clock rail decays over about a hundred microseconds through the chain's leakage, far
* longer than the clock can be simulated, so the clock stops from tstill to tlate and runs again
* for the last 2 us, over which the current is averaged. Each phase is two counted pulse trains in
* series.
Vck1 ck_a 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n {tstill/50n})
Vck2 ck_s ck_a pulse(0 {vdd} {tlate} 0.5n 0.5n 24.5n 50n 40)
Rck ck_s ck 100
Vckb1 ckb_a 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n {tstill/50n})
Vckb2 ckb_s ckb_a pulse(0 {vdd} {tlate+25n} 0.5n 0.5n 24.5n 50n 40)
Rckb ckb_s ckb 100

.tran 1n {tstop} 0 10n
.save v(vout) i(Vin) v(vin_s) v(xdut.xdrv.vg)
.csparam tlate={tlate} tstop={tstop}

.control
run
let tw = tlate + 0.5u
meas tran iavg avg i(Vin) from=$&tw to=$&tstop
meas tran vg_late avg v(xdut.xdrv.vg) from=$&tw to=$&tstop
meas tran vout_late avg v(vout) from=$&tw to=$&tstop
let i_off_na = -iavg*1e9
print i_off_na vg_late vout_late
.endc
.end
