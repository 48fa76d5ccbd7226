* the 20 MHz two-phase clock through its source impedance
Vck ck_s 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
Rck ck_s ck 100
Vckb ckb_s 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
Rckb ckb_s ckb 100
