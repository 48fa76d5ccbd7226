wake from shutdown with VLOGIC off, 10 uA load: the start-up waveform for doc/plot_startup.png
* benches/startup.sp with VOUT and cmp written to startup_wave.txt for scripts/plots.py, but
* stopped at 8 us (two limit cycles after the settling near 5.8 us) and at a 0.07 ns largest step:
* at 0.1 ns this deck, at 8 us and at 10 us alike, stopped with "timestep too small" at 6.0026 us
* at typical (make plots runs of 2026-12-25, 03:17 and 03:35).
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc
.param ten=1u tstop=8u

* VIN ramps with en low; the 1.2 V logic domain stays off
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
Ren en_s en 1k
Rinp 0 in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V; a resistor, so the load does not pull the rail below ground before the wake
Rload vout 0 300k

.tran 1n {tstop} 0 0.07n
.save v(vout) v(cmp)
.csparam vhalf={vdd/2} ten={ten} tstop={tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(cmp)

* final value: the mean over the first whole limit cycle of the last 2 us
let tw = tstop - 2u
meas tran tf1 when v(cmp)=$&vhalf rise=1 td=$&tw
meas tran tf2 when v(cmp)=$&vhalf rise=2 td=$&tw
meas tran vfinal avg v(vout) from=$&tf1 to=$&tf2

* enable to VOUT first within 2 % of the final value
let vband = 0.98*vfinal
meas tran tin when v(vout)=$&vband rise=1
let t_settle_us = (tin - ten)*1e6
let vfinal_v = vfinal
print t_settle_us vfinal_v
.endc
.end
