ar_divider with its trim pins open (unburned fuses): the code read after a VIN ramp

* vin ramps from 0 with en high and test low, as on a new part; the tester holds vout at 3 V
vvin vin 0 pwl(0 0 10u {vdd})
vforce force 0 3
rforce force vout 100
xdec1 vout 0 cap_cmim w=183u l=183u
xdec2 vout 0 cap_cmim w=183u l=183u
xdect vout 0 cparasitic c=0.5p
ven ens 0 pwl(0 0 10u {vdd})
ren ens en 10k
rtest 0 test 10k

* the trim pins are open: only their wires load them
xwt0 trim0 0 cparasitic c=2f
xwt1 trim1 0 cparasitic c=2f
xwt2 trim2 0 cparasitic c=2f
xwt3 trim3 0 cparasitic c=2f
xwt4 trim4 0 cparasitic c=2f
rsar0 0 sar0 10k
rsar1 0 sar1 10k
rsar2 0 sar2 10k
rsar3 0 sar3 10k
rsar4 0 sar4 10k

* reference through 10 kOhm
vref vrefs 0 0.6
rref vrefs vref 10k

xdut vout vin 0 en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider
xcmp vin 0 en test vref tap cmpout ar_comp
xwl cmpout 0 cparasitic c=2f

* pin drivers for the reference codes afterwards; 1 TOhm leaves the pins open in the transient
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
rt0 t0s trim0 1e12
rt1 t1s trim1 1e12
rt2 t2s trim2 1e12
rt3 t3s trim3 1e12
rt4 t4s trim4 1e12
.tran 2n 30u 0 20n
.save vout tap vin trim0 trim1 trim2 trim3 trim4
.csparam vsup={vdd}

.control
run
let rat = v(tap)/v(vout)
meas tran rat_open avg rat from=25u to=30u
meas tran pin_max max v(trim4) from=25u to=30u
let pin_max_mv = pin_max*1e3

* reference ratios with the pins driven: code 0, then code 16
alter rt0 = 10k
alter rt1 = 10k
alter rt2 = 10k
alter rt3 = 10k
alter rt4 = 10k
alter @vvin[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
op
let r0 = v(tap)/v(vout)
alter vt4 dc = $&vsup
op
let r16 = v(tap)/v(vout)
let unburned_code_pct = 100*(op2.r16/tran1.rat_open - 1)
let unburned_vs_code0_pct = 100*(op1.r0/tran1.rat_open - 1)
let pin_open_mv = tran1.pin_max_mv
print pin_open_mv unburned_code_pct unburned_vs_code0_pct
.endc
.end
