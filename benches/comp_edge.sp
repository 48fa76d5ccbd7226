ar_comp edges: one decision a threshold crossing, at the rail's rate and on the divider's slow tail

* comparator on the real divider at code 16, as comp.sp's xcmp
vdd vin 0 {vdd}
vlg vlg 0 {vlogic}
ven ens 0 {vdd}
ren ens en 10k

* reference as on the rail's pins: 0.6 V through 10 kOhm, 0.6 pF
vref vrefs 0 0.6
rref vrefs vref 10k
xcref vref 0 cap_cmim w=20u l=20u

* vout forced through 10 ohm, moved by the control block
vvo vos 0 dc 2.6
rvo vos vout 10

* trim and sar pins at code 16, each through 10 kOhm; the divider's test low
rt0 0 trim0 10k
rt1 0 trim1 10k
rt2 0 trim2 10k
rt3 0 trim3 10k
rt4 vin trim4 10k
rs0 0 sar0 10k
rs1 0 sar1 10k
rs2 0 sar2 10k
rs3 0 sar3 10k
rs4 vin sar4 10k
rtdiv 0 tdiv 10k

xdiv vout vin 0 en tdiv tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider
xwt tap 0 cparasitic c=5f

* test high for the threshold sweeps, low through the crossings
vtest tests 0 {vlogic}
rtest tests test 10k
xcmp vin 0 en test vref tap out ar_comp

* load: one minimum inverter, the clock driver's gating latch, and its wire
xln lout out 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp lout out vin vin sg13_lv_pmos w=0.15u l=0.13u
xwl out 0 cparasitic c=10f

.control
* made before the first analysis, so that they stay visible across the analyses
* crossing j: its first edge searched from ts[j], on the move through the threshold from ta[j] to
* tb[j], and its 500 ns window closed by te[j]; edges[j] stays 0 where the crossing gives no count
let ts = vector(4)
let ta = vector(4)
let tb = vector(4)
let te = vector(4)
* vector(4) is 0, 1, 2, 3
let edges = vector(4)*0
let j = 0
let vt = 0
let vfr = 0
let vlo = 0
let vup = 0
let vfu = 0
let k3 = 0
* at vout: the rail's rate; the tail's, 0.08 mV/us at the tap (5:1); the lower tail's approach
let rate = 0.1/1u
let creep = 0.4m/1u
let near = 20m/1u

* operating point below every threshold, where the state is unique (notes on the comp bench's fold)
op
let h = v(vin)/2
set half = $&h
let lg = v(vlg)
set vlogic = $&lg

* run-state threshold vt at vout: dc sweeps in test mode, where the transfer is continuous
let v0 = v(vref)*v(vout)/v(tap)
let lo = v0 - 0.1
let hi = v0 + 0.1
set lo = $&lo
set hi = $&hi
dc vvo $lo $hi 2m
meas dc w0 when v(out)=$half fall=1
let f0 = w0 - 3m
let f1 = w0 + 3m
set f0 = $&f0
set f1 = $&f1
dc vvo $f0 $f1 0.1m
meas dc w1 when v(out)=$half fall=1
let vt = w1

* ---- transient 1, test low from 50 ns: up through vt and down through the lower threshold at the
* rail's rate, each from some 30 mV before it as in a limit cycle, and some 20 mV on past it
let l0 = vt - 30m
let l1 = vt + 20m
let l2 = vt - 50m
let t0 = 0.1u
let t1 = t0 + (l1 - l0)/rate
let t2 = t1 + 0.5u
let t3 = t2 + (l1 - l2)/rate
let t4 = t3 + 0.5u
let ts[0] = t0
let ta[0] = t0
let tb[0] = t1
let te[0] = t2
let ts[1] = t2
let ta[1] = t2
let tb[1] = t3
let te[1] = t4
* each transient starts from an operating point in test mode, where the steering is held and the
* state unique, and test falls at 50 ns, before the move: with test low the operating point with
* the steered comparator failed in one of 24 runs, even where the input lay 30 mV from the nearest
* threshold (notes on the model bench's comparator operating points)
alter vtest dc = $vlogic
alter @vtest[pwl] = [ 0 $vlogic 50n $vlogic 51n 0 ]
alter vvo dc = $&l0
alter @vvo[pwl] = [ 0 $&l0 $&t0 $&l0 $&t1 $&l1 $&t2 $&l1 $&t3 $&l2 $&t4 $&l2 ]
* largest step 1.5 ns: the counts of chattering crossings held at 0.75 ns
tran 1n $&t4 0 1.5n
set p1 = $curplot

* ---- transient 2, test low from 50 ns: the lower threshold vlo, located on a ramp of 2 mV/us at
* vout from a stop state above both thresholds, over the 12 mV above the first edge of the fall at
* the rail's rate, which lags it; then the run-state threshold vup on the same ramp up, over the
* 12 mV below the rise's first edge at the rail's rate. vup can lie below vt: a comparator whose
* hysteresis moves before out switches (the steered one in the notes on the chatter at a burst's
* start, by up to 3 mV) has its run-state threshold there. Without both no tails are run.
let ts0 = ts[0]
meas tran te_up when v(out)=$half fall=1 td=$&ts0
meas tran ve_up find v(vout) at=$&te_up
let vfu = ve_up
if (vfu lt vt - 20m) or (vfu gt vt + 20m)
  echo "no edge on the rise at the rail's rate"
  quit
end
let ts1 = ts[1]
meas tran te_dn when v(out)=$half rise=1 td=$&ts1
meas tran ve_dn find v(vout) at=$&te_dn
let vfr = ve_dn
if (vfr lt vt - 60m) or (vfr gt vt)
  echo "no edge on the fall at the rail's rate"
  quit
end
let k0 = vt + 10m
let k1 = vfr + 12m
let k2 = vfr
let k3 = vfu - 12m
let k4 = vfu
let v1 = 0.1u + (k0 - k1)/rate
let v2 = v1 + (k1 - k2)/2m*1u
let v3 = v2 + 0.3u
let v4 = v3 + (k3 - k2)/rate
let v5 = v4 + (k4 - k3)/2m*1u
set v1 = $&v1
set v4 = $&v4
alter vvo dc = $&k0
alter @vvo[pwl] = [ 0 $&k0 0.1u $&k0 $&v1 $&k1 $&v2 $&k2 $&v3 $&k2 $&v4 $&k3 $&v5 $&k4 ]
* largest step 2 ns: 20 ns held on the landed comparator, but the steered one regenerates as it
* crosses and a Newton step across that diverged (notes on the steered comparator's stops)
tran 20n $&v5 0 2n
meas tran tr_lo when v(out)=$half rise=1 td=$v1
meas tran v_lo find v(vout) at=$&tr_lo
let vlo = v_lo
if (vlo le vfr) or (vlo gt vfr + 12m)
  echo "no lower threshold found"
  quit
end
meas tran tf_up when v(out)=$half fall=1 td=$v4
meas tran v_up find v(vout) at=$&tf_up
let vup = v_up
if (vup le k3) or (vup gt vfu)
  echo "no run-state threshold found"
  quit
end

* ---- transient 3: the tails, each creeping from a little before its threshold to 0.5 us past the
* last first edge taken. From a test-mode operating point 1 mV below vup (out high, the state
* unique), test low from 50 ns, up to 0.5 mV past vup;
* then down at 20 mV/us to 3 mV above vlo and at 2 mV/us to 1 mV above it, some 3 us ahead of
* the crossing, so that the divider's tail from the move has decayed (after 25 mV at 0.1 V/us,
* its tap still creeps at 0.1 mV/us 1.5 us later, typical), and down to 0.5 mV below vlo. A creep
* crosses its threshold with less lag than the 2 mV/us ramp that located it, so its first edge
* comes before vup on the way up and after vlo on the way down (the steered comparator's below
* vlo + 0.1 mV), and each creep ends 0.5 mV past its threshold: +-1.5 mV cost 7.5 us more of the
* 1 ns step (notes on CI's CPU budget)
let n0 = vup - 1m
let n1 = vup + 0.5m
let m0 = vlo + 3m
let m1 = vlo + 1m
let m2 = vlo - 0.5m
let u0 = 0.2u
let u1 = u0 + (n1 - n0)/creep
let u2 = u1 + 0.5u
let n2 = n1 + 0.5u*creep
let um = u2 + (n2 - m0)/near
let u3 = um + (m0 - m1)/2m*1u
let u4 = u3 + (m1 - m2)/creep
let u5 = u4 + 0.5u
let m3 = m2 - 0.5u*creep
let ts[2] = 0
let ta[2] = u0
let tb[2] = u1
let te[2] = u2
let ts[3] = u2
let ta[3] = u3
let tb[3] = u4
let te[3] = u5
alter vtest dc = $vlogic
alter @vtest[pwl] = [ 0 $vlogic 50n $vlogic 51n 0 ]
alter vvo dc = $&n0
alter @vvo[pwl] = [ 0 $&n0 $&u0 $&n0 $&u2 $&n2 $&um $&m0 $&u3 $&m1 $&u5 $&m3 ]
* largest step 1 ns: at 1.5 and 2 ns a tail at fast showed a second and third edge that 1, 0.75
* and 0.5 ns did not; a chattering tail at typical held its count at 0.5 ns
tran 1n $&u5 0 1n
set p2 = $curplot

* the tap's rate from 0.6 to 0.1 us before each tail's first edge, clear of the comparator's own
* kick as it decides
let ta2 = ta[2]
let ta3 = ta[3]
meas tran tr_up when v(out)=$half fall=1 td=$&ta2
let tq0 = tr_up - 0.6u
let tq1 = tr_up - 0.1u
meas tran tp0 find v(tap) at=$&tq0
meas tran tp1 find v(tap) at=$&tq1
let tap_rate_rise_tail_mv_us = (tp1 - tp0)*1e3/0.5
meas tran tr_dn when v(out)=$half rise=1 td=$&ta3
let tq0 = tr_dn - 0.6u
let tq1 = tr_dn - 0.1u
meas tran tp0 find v(tap) at=$&tq0
meas tran tp1 find v(tap) at=$&tq1
let tap_rate_fall_tail_mv_us = (tp0 - tp1)*1e3/0.5
let vth_up_v = vt
let vth_up_ramp_v = vup
let vth_dn_ramp_v = vlo
print vth_up_v vth_up_ramp_v vth_dn_ramp_v tap_rate_rise_tail_mv_us tap_rate_fall_tail_mv_us

* ---- edges
* out's edges are its crossings of vin/2, either way, each timed at the first point past it
let j = 0
while j < 4
  if j < 2
    setplot $p1
  else
    setplot $p2
  end
  let m = length(time) - 1
  let up = v(out) gt $half
  let ed = abs(up[1,$&m] - up[0,$&m - 1])
  let tt = time[1,$&m]
  let cand = ed*(tt ge ts[j])*(tt le te[j])
  let tf = vecmin(cand*tt + (1 - cand)*1)
  if (tf ge ta[j]) and (tf le tb[j]) and (tf + 500n le te[j])
    let w = ed*(tt ge tf)*(tt le tf + 500n)
    let edges[j] = floor(mean(w)*length(w) + 0.5)
  end
  let j = j + 1
end
setplot const
let n = edges[0]
set e0 = $&n
let n = edges[1]
set e1 = $&n
let n = edges[2]
set e2 = $&n
let n = edges[3]
set e3 = $&n
if edges[0] gt 0
  echo "edges_rise_rate = $e0"
else
  echo "rise_rate: no edge on the move through the threshold"
end
if edges[1] gt 0
  echo "edges_fall_rate = $e1"
else
  echo "fall_rate: no edge on the move through the threshold"
end
if edges[2] gt 0
  echo "edges_rise_tail = $e2"
else
  echo "rise_tail: no edge on the move through the threshold"
end
if edges[3] gt 0
  echo "edges_fall_tail = $e3"
else
  echo "fall_tail: no edge on the move through the threshold"
end
if vecmin(edges) gt 0
  let nm = vecmax(edges)
  set nm = $&nm
  echo "edges_max = $nm"
end
.endc

.end
