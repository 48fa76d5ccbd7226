* pins shared by the whole-circuit benches: reference, test low, code 16, drv load
Vref vref_s 0 0.6
Rref vref_s vref 10k
Xcref vref 0 cap_cmim w=20u l=20u
Vtest test_s 0 0
Rtest test_s test 1k

Rt0 0 trim0 10k
Rt1 0 trim1 10k
Rt2 0 trim2 10k
Rt3 0 trim3 10k
Rt4 vin trim4 10k
Rs0 0 sar0 10k
Rs1 0 sar1 10k
Rs2 0 sar2 10k
Rs3 0 sar3 10k
Rs4 0 sar4 10k

* the electrode-switch gate, 2 pF
Xgate drv 0 cap_cmim w=36.5u l=36.5u
