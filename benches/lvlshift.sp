ar_lvlshift bench: delay into 2 pF from the rail, charge per edge, ramp and shutdown behaviour

.param vrail=2.88

* VIN
vdd vin 0 {vdd}

* rail: ramps from 0 to 2.88 V by 2 us through 1 kOhm, with its 100 pF decap
vr rails 0 pwl(0 0 2u {vrail})
rr rails vout 1k
xcd1 vout 0 cap_cmim w=183u l=183u
xcd2 vout 0 cap_cmim w=183u l=183u
xcdt vout 0 cparasitic c=500f

* rail current into the cell
vq vout voutc 0

* in: high through the ramp, falls at 6 us, rises at 7 us
vi ins 0 pwl(0 {vlogic} 6u {vlogic} 6.0005u 0 7u 0 7.0005u {vlogic})
ri ins in 1k

xdut vin voutc 0 in out ar_lvlshift

* 2 pF gate load
xcl out 0 cap_cmim w=36.5u l=36.5u
xclt out 0 cparasitic c=20f

.control
* ramp with in high: out follows the rail once it passes 1 V; then one falling and one rising edge
* largest step 1 ns: the edges set their own short steps; without it ngspice takes the 20 ps print
* step as its largest, 400,000 points a transient. The bench took 173 CPU s at typical that way,
* and 6 s at 1 ns, with the delay 3.697 against 3.700 ns and the rising edge's charge 6.13
* against 5.77 pC
tran 20p 8u 0 1n
let lag = v(vout) - v(out)
meas tran ramp_lag max lag from=1u to=5u
meas tran vrl find v(rails) at=5u
meas tran vr_f avg v(vout) from=5.9u to=6u
meas tran vr_r avg v(vout) from=6.9u to=7u
let hf = vr_f/2
let hr = vr_r/2
let hi = v(ins)[0]/2
set hf = $&hf
set hr = $&hr
set hi = $&hi
meas tran ti_f when v(in)=$hi fall=1 td=5.9u
meas tran to_f when v(out)=$hf fall=1 td=5.9u
meas tran ti_r when v(in)=$hi rise=1 td=6.9u
meas tran to_r when v(out)=$hr rise=1 td=6.9u
meas tran q_f integ i(vq) from=5.99u to=6.5u
meas tran q_r integ i(vq) from=6.99u to=7.5u
meas tran q_base integ i(vq) from=5.49u to=5.99u
let delay_fall_ns = (to_f - ti_f)*1e9
let delay_rise_ns = (to_r - ti_r)*1e9
let delay_ns = max(delay_fall_ns, delay_rise_ns)
let q_fall_pc = (q_f - q_base)*1e12
let q_rise_pc = (q_r - q_base)*1e12
let q_edge_pc = max(q_fall_pc, q_rise_pc)
let i_static_na = q_base/0.5u*1e9
set ramp_lag1_v = $&ramp_lag
* gate to source of the cross-coupled pmos over both edges: a gate coupled below ground adds to the rail
let gs_x = v(vout) - v(xdut.x)
let gs_y = v(vout) - v(xdut.y)
meas tran gs_x_max max gs_x from=5.99u to=7.5u
meas tran gs_y_max max gs_y from=5.99u to=7.5u
let pair_vgs_v = max(gs_x_max, gs_y_max)
print pair_vgs_v
print delay_ns delay_rise_ns delay_fall_ns q_edge_pc q_rise_pc q_fall_pc i_static_na

* shutdown: rail at 0 and in low, then the rail ramps with in still low
alter @vi[pwl] = [ 0 0 8u 0 ]
alter @vr[pwl] = [ 0 0 5u 0 7u $&vrl ]
tran 20p 9u 0 1n
meas tran i_sd avg i(vdd) from=3u to=5u
meas tran ramp_out0 max v(out) from=5u to=9u
let ramp_out0_v = ramp_out0
let i_off_na = -i_sd*1e9
print i_off_na
echo "ramp_lag1_v = $ramp_lag1_v"
print ramp_out0_v
.endc

.end
