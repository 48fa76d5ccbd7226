ar_divider bench: trim span and steps, tap lag, code settling, discharge, shutdown current

* supplies, vmeas carries the divider's own vin current
vvin vin 0 {vdd}
vmeas vin vind 0
vlog vlogic 0 {vlogic}

* tester force on vout through its source resistance, and the 100 pF rail decap (bottom plates
* on vss, 0.5 pF of top-plate wiring); 30 mV steps at 1, 14 and 28 us for the tap lag at codes
* 31, 0 and 16
vforce force 0 dc 3 pwl(0 3 1u 3 1.0005u 3.03 3u 3.03 3.0005u 3 14u 3 14.0005u 3.03 16u 3.03
+ 16.0005u 3 28u 3 28.0005u 3.03 30u 3.03 30.0005u 3)
rforce force vout 100
xdec1 vout 0 cap_cmim w=183u l=183u
xdec2 vout 0 cap_cmim w=183u l=183u
xdect vout 0 cparasitic c=0.5p

* vout starts at 3 V in every transient, since the discharge run has no force
.ic v(vout)=3

* enable, high until the discharge run moves its edge
ven ens 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ren ens en 10k

* trim pins: code 31 until 4 us, 0 until 18 us, 16 until 32 us, then 17
vtr0 tr0s 0 dc 0 pulse({vdd} 0 4u 0.5n 0.5n 28u 1)
vtr1 tr1s 0 dc 0 pulse({vdd} 0 4u 0.5n 0.5n 1 2)
vtr2 tr2s 0 dc 0 pulse({vdd} 0 4u 0.5n 0.5n 1 2)
vtr3 tr3s 0 dc 0 pulse({vdd} 0 4u 0.5n 0.5n 1 2)
vtr4 tr4s 0 dc 0 pulse({vdd} 0 4u 0.5n 0.5n 14u 1)
rtr0 tr0s trim0 10k
rtr1 tr1s trim1 10k
rtr2 tr2s trim2 10k
rtr3 tr3s trim3 10k
rtr4 tr4s trim4 10k

* test from 40 us, sar code 5 until 48 us, then 26, from the 1.2 V logic supply
vtest tests 0 dc 0 pulse(0 {vdd} 40u 0.5n 0.5n 1 2)
rtest tests test 10k
vsar0 sar0s 0 dc {vlogic} pulse({vlogic} 0 48u 0.5n 0.5n 1 2)
vsar1 sar1s 0 dc 0 pulse(0 {vlogic} 48u 0.5n 0.5n 1 2)
vsar2 sar2s 0 dc {vlogic} pulse({vlogic} 0 48u 0.5n 0.5n 1 2)
vsar3 sar3s 0 dc 0 pulse(0 {vlogic} 48u 0.5n 0.5n 1 2)
vsar4 sar4s 0 dc 0 pulse(0 {vlogic} 48u 0.5n 0.5n 1 2)
rsar0 sar0s sar0 10k
rsar1 sar1s sar1 10k
rsar2 sar2s sar2 10k
rsar3 sar3s sar3 10k
rsar4 sar4s sar4 10k

* reference through 10 kOhm
vref vrefs 0 0.6
rref vrefs vref 10k

xdut vout vind 0 en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider

* the tap's load: the comparator, with its own load, the clock driver's gating latch. Its test
* input is held high, which holds its steering in the run state's position: its input capacitance
* moves by about 0.05 fF of 15.2 fF between its states (comp bench, cin_run_ff and cin_stop_ff),
* and its state is unique at each operating point of the bench, where with test low ngspice's
* operating points failed at slow and typical (CI run of 2026-12-25 23:46; notes on the model
* bench's comparator operating points)
vtestc testcs 0 {vlogic}
rtestc testcs testc 10k
xcmp vin 0 en testc vref tap cmpout ar_comp
xln lout cmpout 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp lout cmpout vin vin sg13_lv_pmos w=0.15u l=0.13u
xwl cmpout 0 cparasitic c=2f

.control
* ratios at all 32 codes from the operating point, code set on the trim pins
op
let vsup = v(vin)
let ratio = vector(32)
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let l0 = b0*vsup
  let l1 = b1*vsup
  let l2 = b2*vsup
  let l3 = b3*vsup
  let l4 = b4*vsup
  alter vtr0 dc = $&l0
  alter vtr1 dc = $&l1
  alter vtr2 dc = $&l2
  alter vtr3 dc = $&l3
  alter vtr4 dc = $&l4
  op
  let r = v(tap)/v(vout)
  set last = $curplot
  setplot op1
  let ratio[$&code] = {$last}.r
  destroy $last
  let code = code + 1
end
let step = vector(31)
let k = 0
while k < 31
  let kn = k + 1
  let step[$&k] = ratio[$&k] - ratio[$&kn]
  let k = k + 1
end
let ratio_nom = ratio[16]
let span_low_pct = 100*(ratio[16]/ratio[0] - 1)
let span_high_pct = 100*(ratio[16]/ratio[31] - 1)
let step_min_pct = 100*vecmin(step)/ratio[16]
let step_max_pct = 100*vecmax(step)/ratio[16]
let r0 = ratio[0]
let r5 = ratio[5]
let r16 = ratio[16]
let r17 = ratio[17]
let r26 = ratio[26]
print ratio_nom span_low_pct span_high_pct step_min_pct step_max_pct

* code steps, vout steps and the sar path
save vout tap
tran 0.5n 56u 0 2n

* tap lag to 50 % of its final change against the vout node, and the largest tracking error
* (tap fraction less vout fraction) within 2 us, at codes 31, 0 and 16 (rise and fall)
let lag = vector(4)
let track = vector(4)
let tstart = vector(4)
let tstart[0] = 1u
let tstart[1] = 14u
let tstart[2] = 28u
let tstart[3] = 30u
let k = 0
while k < 4
  let ts = tstart[$&k]
  let tb = ts - 0.3u
  let te = ts + 1.5u
  let tf = ts + 2u
  meas tran vo0 avg v(vout) from=$&tb to=$&ts
  meas tran vo1 avg v(vout) from=$&te to=$&tf
  meas tran tp0 avg v(tap) from=$&tb to=$&ts
  meas tran tp1 avg v(tap) from=$&te to=$&tf
  let vo50 = (vo0 + vo1)/2
  let tp50 = (tp0 + tp1)/2
  meas tran tvo when v(vout)=$&vo50 cross=1 from=$&ts
  meas tran ttp when v(tap)=$&tp50 cross=1 from=$&ts
  let lag[$&k] = (ttp - tvo)*1e9
  let dtrack = abs((v(tap) - tp0)/(tp1 - tp0) - (v(vout) - vo0)/(vo1 - vo0))
  meas tran dmax max dtrack from=$&ts to=$&tf
  let track[$&k] = 100*dmax
  let k = k + 1
end
let tap_lag_ns = vecmax(lag)
let tap_track_pct = vecmax(track)

* settling after code steps, against the operating-point ratio of the new code
let e0 = abs(v(tap) - op1.r0*v(vout))
let e16 = abs(v(tap) - op1.r16*v(vout))
let e17 = abs(v(tap) - op1.r17*v(vout))
meas tran te0 find e0 at=13.9u
meas tran te16 find e16 at=27.9u
meas tran te17 find e17 at=39.9u
meas tran ts0 when e0=1e-4 cross=last from=4u to=13.9u
meas tran ts0m when e0=1e-3 cross=last from=4u to=13.9u
meas tran ts16 when e16=1e-4 cross=last from=18u to=27.9u
meas tran ts17 when e17=1e-4 cross=last from=32u to=39.9u
let settle_us = (ts0 - 4u)*1e6
let settle_1mv_us = (ts0m - 4u)*1e6
let settle_16_us = (ts16 - 18u)*1e6
let settle_lsb_us = (ts17 - 32u)*1e6
let settle_end_uv = max(max(te0, te16), te17)*1e6

* a tap still outside 0.1 mV at the end of its window reports the whole window
if te0 > 1e-4
  let settle_us = 9.9
end
if te16 > 1e-4
  let settle_16_us = 9.9
end
if te17 > 1e-4
  let settle_lsb_us = 7.9
end

* sar path, test = 1, against the trim ratios: the test offset, the same share at both codes
let e5 = v(tap)/(op1.r5*v(vout)) - 1
let e26 = v(tap)/(op1.r26*v(vout)) - 1
meas tran se5 avg e5 from=47u to=48u
meas tran se26 avg e26 from=55u to=56u
let test_offset_pct = 50*(se5 + se26)
let test_offset_spread_pct = 100*abs(se5 - se26)

let lag_c31_ns = lag[0]
let lag_c0_ns = lag[1]
let lag_c16_ns = lag[2]
let lag_c16_fall_ns = lag[3]
print tap_lag_ns lag_c31_ns lag_c0_ns lag_c16_ns lag_c16_fall_ns tap_track_pct
print settle_us settle_1mv_us settle_16_us settle_lsb_us settle_end_uv
print test_offset_pct test_offset_spread_pct

* shutdown: the tester lets go, en falls at 1 us, vout discharged, then the block's vin current
alter rforce = 1e12
let vsup = op1.vsup
alter @ven[pwl] = [ 0 $&vsup 1u $&vsup 1.0005u 0 ]
save vout vmeas#branch en
tran 2n 60u 0 20n
let half = op1.vsup/2
meas tran ten when v(en)=$&half fall=1
meas tran tlow when v(vout)=0.1 fall=1
meas tran ioff avg i(vmeas) from=50u to=60u
meas tran vout_off_v find v(vout) at=60u
let discharge_us = (tlow - ten)*1e6
let i_off_na = ioff*1e9
print discharge_us i_off_na
.endc

.end
