ar_comp bench: headroom, thresholds, hysteresis at vout through the divider, test mode, delay, currents, wake

.param vcm=0.6
* The comparator regenerates through its steering logic once s3 moves, and a Newton step across
* that edge diverged on the slow ramps (notes on the steered comparator's stops): the ramps below
* take a 2 ns largest step, with a finer charge tolerance.
.option chgtol=1e-17
.param cin=15f cbw={sqrt((1p - cin - 4f)/1.5e-3)}

* ---- xdut: thresholds at the input, delay, currents, wake

* supplies: the comparator's own, and the load's
vdd vin 0 {vdd}
vddl vinl 0 {vdd}

* en from VIN through its source resistance
ven ens 0 {vdd}
ren ens en 10k

* reference through 10 kOhm
vp inps 0 {vcm}
rp inps inp 10k

* tap as a compensated 2:1 divider (100 kOhm thevenin), stiff at high frequency like the real tap
* xcb is smaller than xca by the input gate capacitance (cin) and the top-plate parasitic
vn src 0 dc {2*vcm}
ra src inn 200k
rb inn 0 200k
xca inn src cap_cmim w=25.82u l=25.82u
xcb inn 0 cap_cmim w={cbw} l={cbw}
xcab src 0 cparasitic c=100f
xcat inn 0 cparasitic c=4f

* test high only for the headroom operating point, where both inputs sit at 0.6 V: with the
* hysteresis held the circuit has one solution there
vtest tests 0 {vlogic}
rtest tests test 10k
xdut vin 0 en test inp inn out ar_comp

* load: one minimum inverter, the clock driver's gating latch
xln lout out 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp lout out vinl vinl sg13_lv_pmos w=0.15u l=0.13u
xwl out 0 cparasitic c=2f

* ---- xcmp on the real divider: hysteresis and test-mode thresholds at vout
* a second comparator, so in a mismatch run its draw differs from xdut's

vdd2 vin2 0 {vdd}
vlg vlg 0 {vlogic}
ven2 en2s 0 {vdd}
ren2 en2s en2 10k
rp2 inps vref2 10k

* vout forced through a small source resistance, ramped by the control block; its operating
* points lie below every threshold, where the state is unique (at a threshold the operating point
* failed at slow)
vvo vos 0 dc 2.6
rvo vos vout 10

* trim pins, and the sar pins on the same code, each through 10 kOhm; the comparator's test from
* the logic supply, the divider's held low (its code select glitched the tap at each test edge)
vtr0 tr0s 0 0
vtr1 tr1s 0 0
vtr2 tr2s 0 0
vtr3 tr3s 0 0
vtr4 tr4s 0 {vdd}
rtr0 tr0s trim0 10k
rtr1 tr1s trim1 10k
rtr2 tr2s trim2 10k
rtr3 tr3s trim3 10k
rtr4 tr4s trim4 10k
rsa0 tr0s sar0 10k
rsa1 tr1s sar1 10k
rsa2 tr2s sar2 10k
rsa3 tr3s sar3 10k
rsa4 tr4s sar4 10k
vtest2 test2s 0 0
rtest2 test2s test2 10k
rtdiv 0 tdiv 10k

xdiv vout vin2 0 en2 tdiv tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider
xwt tap 0 cparasitic c=5f

* vcin carries the comparator's input current for its capacitance
vcin tap inn2 dc 0 ac 0
xcmp vin2 0 en2 test2 vref2 inn2 cout ar_comp
xln2 lout2 cout 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp2 lout2 cout vin2 vin2 sg13_lv_pmos w=0.15u l=0.13u
xwl2 cout 0 cparasitic c=10f

.control
* made before the first analysis, so that they stay visible across the analyses
let vt = vector(3)
let hyst = vector(3)
let vhi = vector(3)
let vlo = vector(3)
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let k = 0

* headroom at the operating point, both inputs at 0.6 V, test high
op
let margin = vector(3)
let margin[0] = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin[1] = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let margin[2] = @n.xdut.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xmt1.nsg13_lv_nmos[vdss]
let hm = vecmin(margin)*1000
set headroom_mv = $&hm
let h = v(vin)/2
set half = $&h
let vc = v(inps)
set vcm = $&vc
let lg = v(vlg)
set vlogic = $&lg
let vs = v(vin)
set vsup = $&vs

* Thresholds. A dc sweep through a threshold of the hysteretic loop has to jump branches there,
* and at slow that jump failed to converge at some step sizes, so no sweep crosses a fold:
* - with test high the hysteresis is held and the transfer is continuous; dc sweeps in test mode
*   give the run-state (upper) threshold vt, statically
* - one transient then ramps the input through vt at 2 mV/us at the tap, up and down, still in
*   test mode: both crossings lag vt by the delay at the tiny overdrive of a ramp (about 0.3 mV
*   each way at typical, growing as the square root of the rate)
* - test falls, and the same ramps cross the run-mode thresholds; each is corrected by the lag
*   just measured in its direction
* vt from the test-mode sweep and the ramp ahead of it must agree: test_shift_mv.

* ---- xdut: thresholds at the input, over +-30 mV
dc vn 1.14 1.26 0.4m
meas dc s0 when v(out)=$half fall=1
set s0 = $&s0
let f0 = $s0 - 1m
let f1 = $s0 + 1m
set f0 = $&f0
set f1 = $&f1
dc vn $f0 $f1 0.02m
meas dc s1 when v(out)=$half fall=1
let vt_in = s1/2
set vt_in = $&vt_in
let q0 = $vt_in - 8m
let q1 = $vt_in - 3m
let q2 = $vt_in + 3m
let q3 = $vt_in + 8m
let q4 = $vt_in - 1m
let q5 = $vt_in - 8m
let tq0 = 0.3u
let tq1 = tq0 + 5m/20e3
let tq2 = tq1 + 6m/2e3
let tq3 = tq2 + 5m/20e3
let tq4 = tq3 + 0.3u
let tq5 = tq4 + 5m/20e3
let tq6 = tq5 + 6m/2e3
let tq7 = tq6 + 5m/20e3
let tq8 = tq7 + 0.3u
* test falls as a logic edge, 2 ns
let tq9 = tq8 + 2n
let tq10 = tq9 + 0.3u
let tq11 = tq10 + 5m/20e3
let tq12 = tq11 + 6m/2e3
let tq13 = tq12 + 5m/20e3
let tq14 = tq13 + 0.3u
let tq15 = tq14 + 9m/20e3
let tend = tq15 + 7m/2e3
let sq0 = 2*q0
let sq1 = 2*q1
let sq2 = 2*q2
let sq3 = 2*q3
let sq4 = 2*q4
let sq5 = 2*q5
alter vn dc = $&sq0
alter @vn[pwl] = [ 0 $&sq0 $&tq0 $&sq0 $&tq1 $&sq1 $&tq2 $&sq2 $&tq3 $&sq3 $&tq4 $&sq3 $&tq5 $&sq2 $&tq6 $&sq1 $&tq7 $&sq0 $&tq10 $&sq0 $&tq11 $&sq1 $&tq12 $&sq2 $&tq13 $&sq3 $&tq14 $&sq3 $&tq15 $&sq4 $&tend $&sq5 ]
alter @vtest[pwl] = [ 0 $vlogic $&tq8 $vlogic $&tq9 0 ]
set tq3 = $&tq3
set tq10 = $&tq10
set tq13 = $&tq13
tran 20n $&tend 0 2n
meas tran ta_up when v(out)=$half fall=1
meas tran ta_dn when v(out)=$half rise=1 td=$tq3
meas tran tb_up when v(out)=$half fall=1 td=$tq10
meas tran tb_dn when v(out)=$half rise=1 td=$tq13
meas tran va_up find v(inn) at=$&ta_up
meas tran va_dn find v(inn) at=$&ta_dn
meas tran vb_up find v(inn) at=$&tb_up
meas tran vb_dn find v(inn) at=$&tb_dn
let vd_up = vb_up - (va_up - $vt_in) - $vcm
let vd_dn = vb_dn + ($vt_in - va_dn) - $vcm
let vth_up_mv = vd_up*1000
let vth_dn_mv = vd_dn*1000
let hyst_in_mv = vth_up_mv - vth_dn_mv
set vth_up_mv = $&vth_up_mv
set vth_dn_mv = $&vth_dn_mv
set hyst_in_mv = $&hyst_in_mv
alter vtest dc = 0
alter @vtest[pwl] = [ 0 0 1 0 ]

* delay: inn steps from 10 mV before to 2 mV beyond each threshold; supply current in both states
let a = 2*($vcm + vd_up - 10m)
let b = 2*($vcm + vd_up + 2m)
let c = 2*($vcm + vd_dn + 10m)
let d = 2*($vcm + vd_dn - 2m)
let mid_up = $vcm + vd_up - 4m
let mid_dn = $vcm + vd_dn + 4m
set mid_up = $&mid_up
set mid_dn = $&mid_dn
set a = $&a
alter vn dc = $&a
alter @vn[pwl] = [ 0 $&a 0.3u $&a 0.3005u $&b 0.6u $&b 0.6005u $&c 0.9u $&c 0.9005u $&d 1.2u $&d ]
tran 0.5n 1.2u
meas tran tin_r when v(inn)=$mid_up rise=1 td=0.29u
meas tran tout_f when v(out)=$half fall=1 td=0.29u
meas tran tin_f when v(inn)=$mid_dn fall=1 td=0.89u
meas tran tout_r when v(out)=$half rise=1 td=0.89u
meas tran i_run avg i(vdd) from=0.2u to=0.3u
meas tran i_stop avg i(vdd) from=0.8u to=0.9u
let delay_up_ns = (tout_f - tin_r)*1e9
let delay_dn_ns = (tout_r - tin_f)*1e9
let delay_ns = max(delay_up_ns, delay_dn_ns)
let i_run_ua = -i_run*1e6
let i_stop_ua = -i_stop*1e6
let i_ua = max(i_run_ua, i_stop_ua)
set delay_ns = $&delay_ns
set delay_up_ns = $&delay_up_ns
set delay_dn_ns = $&delay_dn_ns
set i_run_ua = $&i_run_ua
set i_stop_ua = $&i_stop_ua
set i_ua = $&i_ua
alter @vn[pwl] = [ 0 $a 1 $a ]

* shutdown current, 15 to 20 us after en falls
alter @ven[pwl] = [ 0 $vsup 1u $vsup 1.0005u 0 ]
tran 50n 21u
meas tran i_off avg i(vdd) from=16u to=21u
let i_off_na = -i_off*1e9
set i_off_na = $&i_off_na

* wake from shutdown, with vs floated up: the tail node's highest voltage
alter ven dc = 0
alter @ven[pwl] = [ 0 0 50n 0 50.5n $vsup ]
tran 0.2n 0.12u
meas tran wake_cs_v max v(xdut.cs) from=45n
* and the hysteresis stack's: hd and the highest of its inner nodes h1 to h6
meas tran wake_hd_v max v(xdut.hd) from=45n
let stack = v(xdut.h1)
let stack = stack*(stack ge v(xdut.h2)) + v(xdut.h2)*(stack lt v(xdut.h2))
let stack = stack*(stack ge v(xdut.h3)) + v(xdut.h3)*(stack lt v(xdut.h3))
let stack = stack*(stack ge v(xdut.h4)) + v(xdut.h4)*(stack lt v(xdut.h4))
let stack = stack*(stack ge v(xdut.h5)) + v(xdut.h5)*(stack lt v(xdut.h5))
let stack = stack*(stack ge v(xdut.h6)) + v(xdut.h6)*(stack lt v(xdut.h6))
meas tran wake_stack_v max stack from=45n
set wake_cs_v = $&wake_cs_v
set wake_hd_v = $&wake_hd_v
set wake_stack_v = $&wake_stack_v
alter ven dc = $vsup
alter @ven[pwl] = [ 0 $vsup 1 $vsup ]

* xdut held in test mode through xcmp's part, so that its state is unique in xcmp's operating
* points and sweeps
alter vtest dc = $vlogic
alter @vtest[pwl] = [ 0 $vlogic 1 $vlogic ]

* ---- xcmp: thresholds at vout through the divider, codes 0, 16 and 31
* vt from test-mode sweeps over +-300 mV around vref / ratio (offsets in the mismatch draws reach
* about 25 mV at the tap, 120 mV at vout), then +-2 mV, at each code. The ramps at vout as above,
* 2 mV/us (0.4 mV/us at the tap), the run-mode falling one over vt - 8 to vt - 34 mV, at code 16
* only: at the 2 ns step they cost as much as the rest of the bench. The comparator's input draws
* no dc current, so its two thresholds at the tap are the same at every code, and the hysteresis
* at vout at codes 0 and 31 is code 16's scaled by the ratio of that code's test-mode threshold
* at vout to code 16's, each measured at its own code.
while k < 3
  let code = codes[k]
  let l0 = (code - 2*floor(code/2))*$vsup
  let l1 = (floor(code/2) - 2*floor(code/4))*$vsup
  let l2 = (floor(code/4) - 2*floor(code/8))*$vsup
  let l3 = (floor(code/8) - 2*floor(code/16))*$vsup
  let l4 = floor(code/16)*$vsup
  alter vtr0 dc = $&l0
  alter vtr1 dc = $&l1
  alter vtr2 dc = $&l2
  alter vtr3 dc = $&l3
  alter vtr4 dc = $&l4
  alter vtest2 dc = $vlogic
  alter @vtest2[pwl] = [ 0 $vlogic 1 $vlogic ]
  alter vvo dc = 2.6
  op
  let v0 = v(vref2)*v(vout)/v(tap)
  let lo = v0 - 0.3
  let hi = v0 + 0.3
  set lo = $&lo
  set hi = $&hi
  dc vvo $lo $hi 1m
  meas dc w0 when v(cout)=$half fall=1
  set w0 = $&w0
  let f0 = $w0 - 2m
  let f1 = $w0 + 2m
  set f0 = $&f0
  set f1 = $&f1
  dc vvo $f0 $f1 0.05m
  meas dc w1 when v(cout)=$half fall=1
  let vt[k] = w1
  set w1 = $&w1
  if k = 1
    dc vvo $f1 $f0 -0.05m
    meas dc w2 when v(cout)=$half rise=1
    let hyst_test_mv = abs($w1 - w2)*1000
    print hyst_test_mv
    let q0 = $w1 - 12m
    let q1 = $w1 - 6m
    let q2 = $w1 + 6m
    let q3 = $w1 + 12m
    let q4 = $w1 - 8m
    let q5 = $w1 - 34m
    let tq0 = 0.5u
    let tq1 = tq0 + 6m/20e3
    let tq2 = tq1 + 12m/2e3
    let tq3 = tq2 + 6m/20e3
    let tq4 = tq3 + 0.3u
    let tq5 = tq4 + 6m/20e3
    let tq6 = tq5 + 12m/2e3
    let tq7 = tq6 + 6m/20e3
    let tq8 = tq7 + 0.3u
    let tq9 = tq8 + 2n
    let tq10 = tq9 + 0.5u
    let tq11 = tq10 + 6m/20e3
    let tq12 = tq11 + 12m/2e3
    let tq13 = tq12 + 6m/20e3
    let tq14 = tq13 + 0.3u
    let tq15 = tq14 + 20m/20e3
    let tend = tq15 + 26m/2e3
    alter vvo dc = $&q0
    alter @vvo[pwl] = [ 0 $&q0 $&tq0 $&q0 $&tq1 $&q1 $&tq2 $&q2 $&tq3 $&q3 $&tq4 $&q3 $&tq5 $&q2 $&tq6 $&q1 $&tq7 $&q0 $&tq10 $&q0 $&tq11 $&q1 $&tq12 $&q2 $&tq13 $&q3 $&tq14 $&q3 $&tq15 $&q4 $&tend $&q5 ]
    alter @vtest2[pwl] = [ 0 $vlogic $&tq8 $vlogic $&tq9 0 ]
    set tq3 = $&tq3
    set tq10 = $&tq10
    set tq13 = $&tq13
    tran 20n $&tend 0 2n
    meas tran ta_up when v(cout)=$half fall=1
    meas tran ta_dn when v(cout)=$half rise=1 td=$tq3
    meas tran tb_up when v(cout)=$half fall=1 td=$tq10
    meas tran tb_dn when v(cout)=$half rise=1 td=$tq13
    meas tran va_up find v(vout) at=$&ta_up
    meas tran va_dn find v(vout) at=$&ta_dn
    meas tran vb_up find v(vout) at=$&tb_up
    meas tran vb_dn find v(vout) at=$&tb_dn
    let vhi[k] = vb_up - (va_up - $w1)
    let vlo[k] = vb_dn + ($w1 - va_dn)
    let test_shift_mv = (va_up - vb_up)*1000
    let hyst_c16_ramp_mv = (vb_up - vb_dn)*1000
    print test_shift_mv hyst_c16_ramp_mv
  end
  let k = k + 1
end
alter vtest2 dc = 0
alter @vtest2[pwl] = [ 0 0 1 0 ]

let hyst = (vhi[1] - vlo[1])*1000*vt/vt[1]
let hyst_c0_mv = hyst[0]
let hyst_c16_mv = hyst[1]
let hyst_c31_mv = hyst[2]
let hyst_min_mv = vecmin(hyst)
let hyst_max_mv = vecmax(hyst)
let vth_c16_v = vhi[1]
print hyst_c0_mv hyst_c16_mv hyst_c31_mv hyst_min_mv hyst_max_mv vth_c16_v
let vr = vlo[1]
set vr_dn = $&vr
let vr = vhi[1]
set vr_up = $&vr

* input capacitance of xcmp at code 16, 20 mV below and above its thresholds
alter @vcin[acmag] = 1
let vq = $vr_dn - 20m
alter vvo dc = $&vq
ac lin 1 1meg 1meg
let y = i(vcin)/v(inn2)
let cin_run = imag(y)/(2*pi*1e6)*1e15
set cin_run_ff = $&cin_run
let vq = $vr_up + 20m
alter vvo dc = $&vq
ac lin 1 1meg 1meg
let y = i(vcin)/v(inn2)
let cin_stop = imag(y)/(2*pi*1e6)*1e15
set cin_stop_ff = $&cin_stop

echo "headroom_mv = $headroom_mv"
echo "vth_up_mv = $vth_up_mv"
echo "vth_dn_mv = $vth_dn_mv"
echo "hyst_in_mv = $hyst_in_mv"
echo "delay_ns = $delay_ns"
echo "delay_up_ns = $delay_up_ns"
echo "delay_dn_ns = $delay_dn_ns"
echo "i_ua = $i_ua"
echo "i_run_ua = $i_run_ua"
echo "i_stop_ua = $i_stop_ua"
echo "i_off_na = $i_off_na"
echo "wake_cs_v = $wake_cs_v"
echo "wake_hd_v = $wake_hd_v"
echo "wake_stack_v = $wake_stack_v"
echo "cin_run_ff = $cin_run_ff"
echo "cin_stop_ff = $cin_stop_ff"
.endc

.end
