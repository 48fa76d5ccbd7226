ar_divider: regulation threshold set by the divider at every trim code, VOUT forced at 3.0 V (plots)

* supplies
vvin vin 0 {vdd}

* tester force on vout through its source resistance, as in the divider bench; the threshold is
* taken from the ratio tap/vout, so the force's drop does not enter it
vforce force 0 dc 3
rforce force vout 100

ven ens 0 dc {vdd}
ren ens en 10k
vtest tests 0 dc 0
rtest tests test 10k

* trim pins, driven from VIN through 10 kOhm (the fuses); the sar pins are held low
vtr0 tr0s 0 dc 0
vtr1 tr1s 0 dc 0
vtr2 tr2s 0 dc 0
vtr3 tr3s 0 dc 0
vtr4 tr4s 0 dc 0
rtr0 tr0s trim0 10k
rtr1 tr1s trim1 10k
rtr2 tr2s trim2 10k
rtr3 tr3s trim3 10k
rtr4 tr4s trim4 10k
rsar0 0 sar0 10k
rsar1 0 sar1 10k
rsar2 0 sar2 10k
rsar3 0 sar3 10k
rsar4 0 sar4 10k

* reference through 10 kOhm
vref vrefs 0 0.6
rref vrefs vref 10k

xdut vout vin 0 en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider

* the tap's load: the comparator, with its own load, the clock driver's gating latch. Its test
* input is held high, as in the divider bench: the operating point with test low failed at slow
* (make plots of 2026-12-26), and its input capacitance barely moves with its state
vtestc testcs 0 {vdd}
rtestc testcs testc 10k
xcmp vin 0 en testc vref tap cmpout ar_comp
xln lout cmpout 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp lout cmpout vin vin sg13_lv_pmos w=0.15u l=0.13u
xwl cmpout 0 cparasitic c=2f

.control
* the threshold at VOUT that puts the tap on VREF: 0.6 V / (tap / vout), one operating point a code,
* one line a code in trim_thresholds.txt
set numdgt=7
op
let vsup = v(vin)
shell rm -f trim_thresholds.txt
let code = 0
while code < 32
  let l0 = (code - 2*floor(code/2))*vsup
  let l1 = (floor(code/2) - 2*floor(code/4))*vsup
  let l2 = (floor(code/4) - 2*floor(code/8))*vsup
  let l3 = (floor(code/8) - 2*floor(code/16))*vsup
  let l4 = floor(code/16)*vsup
  alter vtr0 dc = $&l0
  alter vtr1 dc = $&l1
  alter vtr2 dc = $&l2
  alter vtr3 dc = $&l3
  alter vtr4 dc = $&l4
  op
  let vth = 0.6*v(vout)/v(tap)
  set last = $curplot
  setplot op1
  let vth = {$last}.vth
  destroy $last
  echo code $&code vth $&vth >> trim_thresholds.txt
  if code = 0
    let vth_c0_v = vth
  end
  if code = 16
    let vth_c16_v = vth
  end
  if code = 31
    let vth_c31_v = vth
  end
  let code = code + 1
end
print vth_c0_v vth_c16_v vth_c31_v
.endc

.end
