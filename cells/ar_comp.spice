.subckt ar_comp vin vss en test inp inn out

* enable foot
* Every nmos source returns through this switch, so en = 0 cuts the bias, the tail, the gain
* stage and the gate at once. Thick oxide leaks about 100 times less than sg13_lv.
xmf vs en vss vss sg13_hv_nmos w=2.7u l=0.6u

* bias, about 0.3 uA at typical, set by the resistor
xrb vin nb vss rhigh w=0.5u l=101u b=9
xmb nb nb vs vss sg13_lv_nmos w=1u l=4u

* tail, five bias units
xmt1 cs nb vs vss sg13_lv_nmos w=1u l=4u
xmt2 cs nb vs vss sg13_lv_nmos w=1u l=4u
xmt3 cs nb vs vss sg13_lv_nmos w=1u l=4u
xmt4 cs nb vs vss sg13_lv_nmos w=1u l=4u
xmt5 cs nb vs vss sg13_lv_nmos w=1u l=4u

* tail node held to vs at wake
* vs floats to about vin in shutdown; at wake it falls in 0.5 ns and the tail's channel charge,
* drawn from cs, lifted cs to 2.85 V at fast. Depleted while running, this mos cap inverts as cs
* rises. A diode clamp instead leaked 0.7 uA at fast.
xmcc vs cs vs vss sg13_lv_nmos w=2u l=4u

* hysteresis current i_h, four bias units in series: a quarter unit, 1/20 of the tail
* It sinks from a while out is high (run) or test is high, so the run-state threshold sits
* h = i_h / gm = 2 (1/20) n U_T above the balance point, and the stop-state one at it.
* Units of the tail's own size and bias hold the ratio over corners: a stack of the same unit
* rather than one longer device. The switches sit at its foot; at wake hb rises no higher than
* its shutdown level (wake_hb_v on the comp bench).
xmh1 a nb h1 vss sg13_lv_nmos w=1u l=4u
xmh2 h1 nb h2 vss sg13_lv_nmos w=1u l=4u
xmh3 h2 nb h3 vss sg13_lv_nmos w=1u l=4u
xmh4 h3 nb hb vss sg13_lv_nmos w=1u l=4u
* h3 held at wake
* At wake hb follows vs down while the switches are off, so xmh4's channel forms and draws its
* charge from h3, a node of a few fF: h3 reached 2.2 V at fast (lv rating 1.65 V, stress bench).
* This mos cap, depleted while running, inverts as h3 rises against vs, like the tail's xmcc.
xmch vs h3 vs vss sg13_lv_nmos w=1u l=4u
xmso hb out vs vss sg13_lv_nmos w=0.3u l=0.13u
xmst hb test vs vss sg13_lv_nmos w=0.3u l=0.13u

* input pair, w/l 20, weak inversion so that gm = i / (n U_T) and h follows the current ratio
* l = 0.4 um rather than 1 um: 0.4 of the drain and overlap capacitance on a and b for the delay,
* and the higher threshold lowers cs, which the pair's own headroom needs at fast
xm1 a inp cs vss sg13_lv_nmos w=8u l=0.4u ng=2
xm2 b inn cs vss sg13_lv_nmos w=8u l=0.4u ng=2

* diode loads
* small for speed; the mirrors below are 2.4 times as wide, at the same length for the ratio
xmda a a vin vin sg13_lv_pmos w=0.5u l=0.5u
xmdb b b vin vin sg13_lv_pmos w=0.5u l=0.5u

* gain stage, 2.4 times the load current: s2 high while the tap is below the threshold
* the delay at 2 mV overdrive is the slew of s2 by 2.4 gm times the overdrive
xm8 s2 a vin vin sg13_lv_pmos w=1.2u l=0.5u
xm9 c b vin vin sg13_lv_pmos w=1.2u l=0.5u
xm10 c c vs vss sg13_lv_nmos w=0.6u l=0.5u
xm11 s2 c vs vss sg13_lv_nmos w=0.6u l=0.5u

* gate, s3 = not (s2 and en): out low while disabled
* Thin oxide, so it trips at about vin/2 with gain; the thick inverter alone, driven from s2,
* stalled s2 near its threshold by its miller charge and took 67 ns at 2 mV.
xmga s3 s2 vs vss sg13_lv_nmos w=0.3u l=0.13u
xmgc s3 s2 vin vin sg13_lv_pmos w=0.3u l=0.13u
xmgd s3 en vin vin sg13_lv_pmos w=0.3u l=0.13u

* output inverter, thick oxide for its off leakage
xmon out s3 vss vss sg13_hv_nmos w=0.4u l=0.6u
xmop out s3 vin vin sg13_hv_pmos w=0.75u l=0.5u

* wire loads
xwa a vss cparasitic c=1f
xwb b vss cparasitic c=1f
xwc c vss cparasitic c=1f
xws s2 vss cparasitic c=1f
xws3 s3 vss cparasitic c=1f
xwcs cs vss cparasitic c=1f
xwnb nb vss cparasitic c=2f
xwh hb vss cparasitic c=1f
xwo out vss cparasitic c=1f

.ends ar_comp
