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

* hysteresis current i_h, seven bias units in series: a seventh of a unit, 1/35 of the tail
* It always flows, steered by the switch pair below into a while the comparator runs (out or test
* high) and into b while it stops, so each threshold sits i_h / gm = (2/35) n U_T from the balance
* point. Steered, not switched: no node of the stack moves at a decision, so i_h is there at the
* edge and nothing kicks nb. Units of the tail's own size and bias hold the ratio over corners.
xmh1 hd nb h1 vss sg13_lv_nmos w=1u l=4u
xmh2 h1 nb h2 vss sg13_lv_nmos w=1u l=4u
xmh3 h2 nb h3 vss sg13_lv_nmos w=1u l=4u
xmh4 h3 nb h4 vss sg13_lv_nmos w=1u l=4u
xmh5 h4 nb h5 vss sg13_lv_nmos w=1u l=4u
xmh6 h5 nb h6 vss sg13_lv_nmos w=1u l=4u
xmh7 h6 nb vs vss sg13_lv_nmos w=1u l=4u

* h6 held at wake
* vs floats to about vin in shutdown and falls in 0.5 ns at wake; xmh7's channel forms and draws its
* charge from h6, a node of a few fF, which reached 2.2 V at fast (lv rating 1.65 V). This mos cap,
* depleted while running, inverts as h6 rises against vs, like the tail's xmcc.
xmch vs h6 vs vss sg13_lv_nmos w=1u l=4u

* steering pair, small for little capacitance on a and b
xmsa a ga hd vss sg13_lv_nmos w=0.3u l=0.13u
xmsb b gb hd vss sg13_lv_nmos w=0.3u l=0.13u

* kick cancellation
* Each switch's gate edge kicks its drain through the overlap, and both kicks oppose the decision:
* 2 to 3 ns more delay at slow. Each drain runs 0.3 fF of wire beside the other phase (two Metal1
* lines side by side, about 5 um), which kicks it the other way.
xcka a gb cparasitic c=0.3f
xckb b ga cparasitic c=0.3f

* hd held through the break
* A switch conducts only with its gate within about 0.4 V of vin, so at each decision both are off
* for a fraction of a ns and i_h pulls hd down. This mos cap (about 50 fF, inverted at hd's 0.5 to
* 0.7 V) holds it, to vs, which hd must follow: to vss or vin the delay at fast grew from 16 to
* 44 ns.
xmcd vs hd vs vss sg13_lv_nmos w=4u l=2u
* hd tied to vin in shutdown
* vs rises to about vin at each shutdown and the cap lifted hd to 1.89 V at fast (lv rating
* 1.65 V, stress bench). Thick oxide, so its leakage into i_h while running stays in the pA.
xmhc hd en vin vin sg13_hv_pmos w=0.3u l=0.4u

* steering logic, ga = out or test, gb = not ga
* From s3, so that the thick output inverter stays out of the loop. In test mode xmn1's source is
* lifted to vin rather than broken by a series device, so no node of the gate floats: a floating
* node in the run state stalled the test-mode operating points.
xmti tn test vs vss sg13_lv_nmos w=0.15u l=0.13u
xmtp tn test vin vin sg13_lv_pmos w=0.15u l=0.13u
xmsn ts tn vs vss sg13_lv_nmos w=0.3u l=0.13u
xmsp ts tn vin vin sg13_lv_pmos w=0.3u l=0.13u
xmn1 ga s3 ts vss sg13_lv_nmos w=0.15u l=0.13u
xmp1 ga s3 vin vin sg13_lv_pmos w=0.15u l=0.13u
xmp2 ga tn vin vin sg13_lv_pmos w=0.15u l=0.13u
xmbn gb ga vs vss sg13_lv_nmos w=0.15u l=0.13u
xmbp gb ga vin vin sg13_lv_pmos w=0.15u l=0.13u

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
xwh hd vss cparasitic c=1f
xwga ga vss cparasitic c=1f
xwgb gb vss cparasitic c=1f
xwo out vss cparasitic c=1f

.ends ar_comp
