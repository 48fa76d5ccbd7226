trim: search at 27 C and VIN 1.20 V with the tester on VOUT, then regulation at the corner
* A stimulus: scripts/trim_bench.py adds the models, the cells and the .control lines of the
* search, and alters the sources named here for the two regulations at the corner.
.include ../cells/adaptrail.spice
.include rail_clock.inc
.include trim_cosim.inc

* VIN, en and test up from the operating point, so the search starts with the divider settled;
* the script sets the corner's VIN and test low for the regulation
Vin vin_s 0 pwl(0 1.2 1 1.2)
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 1.2 1 1.2)
Ren en_s en 1k
Vtest test_s 0 pwl(0 1.2 1 1.2)
Rtest test_s test 1k
* the trim logic's reset, released by the tester
Vrst rst_n_s 0 pwl(0 0 0.1u 0 0.101u {vlogic})
Rrst rst_n_s rst_n 1k

* the tester: 3.00 V on VOUT through 100 ohm and a relay, closed for the search; in the regulation
* it holds VOUT under the threshold until the relay opens
Vtst tst_s 0 pwl(0 3.0 1 3.0)
Stst tst_s vout rel 0 ar_tester_relay
.model ar_tester_relay sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vrel rel 0 pwl(0 1 1 1)

* fuse pins of the trim code, read in the VIN domain; the script writes code 16 and then the code
* the search found
Vt0 trim0_s 0 pwl(0 0 1 0)
Vt1 trim1_s 0 pwl(0 0 1 0)
Vt2 trim2_s 0 pwl(0 0 1 0)
Vt3 trim3_s 0 pwl(0 0 1 0)
Vt4 trim4_s 0 pwl(0 0 1 0)
Rt0 trim0_s trim0 10k
Rt1 trim1_s trim1 10k
Rt2 trim2_s trim2 10k
Rt3 trim3_s trim3 10k
Rt4 trim4_s trim4 10k

Vref vref_s 0 0.6
Rref vref_s vref 10k
Xcref vref 0 cap_cmim w=20u l=20u
* level-shifter input static low
Vinp in_s 0 0
Rinp in_s in 1k

* the electrode-switch gate, 2 pF
Xgate drv 0 cap_cmim w=36.5u l=36.5u

Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp adaptrail
* 10 uA at 3.0 V
Rload vout 0 300k
.end
