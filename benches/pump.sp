pump and clock driver, vout held
.include ../cells/ar_clkdrv.spice
.include ../cells/ar_pump.spice
.param vout_held=3.0

Vin vin_s 0 pwl(0 0 200n {vdd})
Rin vin_s vin 0.5
Ven en_s 0 pwl(0 0 200n {vdd})
Ren en_s en 1k
Vtest test_s 0 0
Rtest test_s test 1k
* cmp asks for the pump until 2 us, then a burst gap follows; the pump current settles to 0.1 %
* by 1.2 us at slow
Vcmp cmp_s 0 pwl(0 0 200n {vdd} 2u {vdd} 2.0005u 0)
Rcmp cmp_s cmp 1k
Vck ck_s 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
Rck ck_s ck 100
Vckb ckb_s 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
Rckb ckb_s ckb 100
Vout vout_s 0 pwl(0 0 200n {vout_held})
Rout vout_s vout 10

Xdrv vin 0 en test cmp ck ckb p1 p2 b1n b2n ar_clkdrv
Xpump vin vout p1 p2 b1n b2n 0 ar_pump

.tran 0.5n 3u 0 0.1n
.save v(p1) v(p2) v(b1n) v(b2n) i(Vout) i(Vin) v(xpump.n4) v(xpump.g4) v(vout) v(xdrv.vg) v(xdrv.vb2)
+ v(xpump.n1) v(xpump.g1) v(xpump.n2) v(xpump.g2) v(xpump.n3) v(xpump.g3)
.csparam vhalf={vdd/2}

.control
run
meas tran iout avg i(Vout) from=1.2u to=2u
meas tran iin avg i(Vin) from=1.2u to=2u
meas tran nov12 trig v(p1) val=$&vhalf fall=30 targ v(p2) val=$&vhalf rise=30
meas tran nov21 trig v(p2) val=$&vhalf fall=30 targ v(p1) val=$&vhalf rise=31
meas tran b1lead trig v(p1) val=$&vhalf rise=30 targ v(b1n) val=$&vhalf fall=30
meas tran b1lag trig v(b1n) val=$&vhalf rise=30 targ v(p1) val=$&vhalf fall=30
meas tran b2lead trig v(p2) val=$&vhalf rise=30 targ v(b2n) val=$&vhalf fall=30
meas tran b2lag trig v(b2n) val=$&vhalf rise=30 targ v(p2) val=$&vhalf fall=30
meas tran n4max max v(xpump.n4) from=1.2u to=2u
meas tran g4min min v(xpump.g4) from=1.2u to=2u
meas tran vgmin min v(xdrv.vg) from=1.2u to=2u
meas tran vb2min min v(xdrv.vb2) from=1.2u to=2u

* gate drive of s1 and s3 (p1 window) and s2 (p2 window) while their boost phase is fully low
let w1 = v(b1n) lt 0.1
let w2 = v(b2n) lt 0.1
let vsg1 = v(xpump.n1) - v(xpump.g1)
let vsg3 = v(xpump.n3) - v(xpump.g3)
let vsg2 = v(xpump.n2) - v(xpump.g2)
let on1 = vsg1*w1 - 10*(1 - w1)
let on3 = vsg3*w1 - 10*(1 - w1)
let on2 = vsg2*w2 - 10*(1 - w2)
let off1 = vsg1*w1 + 10*(1 - w1)
let off3 = vsg3*w1 + 10*(1 - w1)
let off2 = vsg2*w2 + 10*(1 - w2)
meas tran vsg1_max max on1 from=1.2u to=2u
meas tran vsg3_max max on3 from=1.2u to=2u
meas tran vsg2_max max on2 from=1.2u to=2u
meas tran vsg1_min min off1 from=1.2u to=2u
meas tran vsg3_min min off3 from=1.2u to=2u
meas tran vsg2_min min off2 from=1.2u to=2u

* reverse current: between vout and the pump 0.5 us into the burst gap; its magnitude bounds the
* current from vout back into the pump. The last burst's tail still adds to it there, which errs
* high: 0.74 nA at typical and 4.8 nA at slow, against 0.17 and 0.46 nA from 3 us
meas tran irev avg i(Vout) from=2.5u to=3u
let iout_ua = iout*1e6
let iin_ua = -iin*1e6
let reverse_ua = abs(irev)*1e6
print iout_ua iin_ua reverse_ua
.endc
.end
