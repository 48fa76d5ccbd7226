stress: VIN ramp with en low, wake, regulation, driver toggling, shutdown and a second wake
.include ../cells/adaptrail.spice
.include rail_pins.inc
.include rail_clock.inc

* VIN ramps with en low and the logic domain off; no .ic
Vin vin_s 0 pwl(0 0 0.2u {vdd})
Rin vin_s vin 0.5
* wake at 1 us, shutdown at 8 us, second wake 2 us later while vout and the pump capacitors
* still hold most of their charge
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd} 8u {vdd} 8.0005u 0 10u 0 10.0005u {vdd})
Ren en_s en 1k
* the driver toggles from 6.5 us while the logic domain is up
Vinp in_s 0 pulse(0 {vlogic} 6.5u 0.5n 0.5n 249.5n 500n)
Rinp in_s in 1k

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
Rload vout 0 300k

* ends 0.5 us after the second wake: its largest voltages lie within 0.25 us of it
* largest step 0.1 ns (kit notes, simulation stops): at 0.2 ns this bench held its figures in
* bench runs, but stopped in the CI run of 2026-12-25 23:46 with the landed comparator (notes
* on the whole-rail benches at 0.2 ns); a run that stops at 0.1 ns is run again at 0.07 ns
.tran 1n 10.5u 0 0.1n
.end
