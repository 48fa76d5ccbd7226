.subckt ar_divider vout vin vss en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4

* upper string, 30 units of 116.6 kOhm
xru1 vout u1 vss rhigh w=0.5u l=35.9u
xru2 u1 u2 vss rhigh w=0.5u l=35.9u
xru3 u2 u3 vss rhigh w=0.5u l=35.9u
xru4 u3 u4 vss rhigh w=0.5u l=35.9u
xru5 u4 u5 vss rhigh w=0.5u l=35.9u
xru6 u5 u6 vss rhigh w=0.5u l=35.9u
xru7 u6 u7 vss rhigh w=0.5u l=35.9u
xru8 u7 u8 vss rhigh w=0.5u l=35.9u
xru9 u8 u9 vss rhigh w=0.5u l=35.9u
xru10 u9 u10 vss rhigh w=0.5u l=35.9u
xru11 u10 u11 vss rhigh w=0.5u l=35.9u
xru12 u11 u12 vss rhigh w=0.5u l=35.9u
xru13 u12 u13 vss rhigh w=0.5u l=35.9u
xru14 u13 u14 vss rhigh w=0.5u l=35.9u
xru15 u14 u15 vss rhigh w=0.5u l=35.9u
xru16 u15 u16 vss rhigh w=0.5u l=35.9u
xru17 u16 u17 vss rhigh w=0.5u l=35.9u
xru18 u17 u18 vss rhigh w=0.5u l=35.9u
xru19 u18 u19 vss rhigh w=0.5u l=35.9u
xru20 u19 u20 vss rhigh w=0.5u l=35.9u
xru21 u20 u21 vss rhigh w=0.5u l=35.9u
xru22 u21 u22 vss rhigh w=0.5u l=35.9u
xru23 u22 u23 vss rhigh w=0.5u l=35.9u
xru24 u23 u24 vss rhigh w=0.5u l=35.9u
xru25 u24 u25 vss rhigh w=0.5u l=35.9u
xru26 u25 u26 vss rhigh w=0.5u l=35.9u
xru27 u26 u27 vss rhigh w=0.5u l=35.9u
xru28 u27 u28 vss rhigh w=0.5u l=35.9u
xru29 u28 u29 vss rhigh w=0.5u l=35.9u
xru30 u29 t0 vss rhigh w=0.5u l=35.9u

* trim steps, 5.3 kOhm each (1/845 of the string, 0.59 % of the nominal ratio)
* t0 is code 0, the highest ratio and so the lowest regulated vout
xrs1 t0 t1 vss rhigh w=1u l=3.48u
xrs2 t1 t2 vss rhigh w=1u l=3.48u
xrs3 t2 t3 vss rhigh w=1u l=3.48u
xrs4 t3 t4 vss rhigh w=1u l=3.48u
xrs5 t4 t5 vss rhigh w=1u l=3.48u
xrs6 t5 t6 vss rhigh w=1u l=3.48u
xrs7 t6 t7 vss rhigh w=1u l=3.48u
xrs8 t7 t8 vss rhigh w=1u l=3.48u
xrs9 t8 t9 vss rhigh w=1u l=3.48u
xrs10 t9 t10 vss rhigh w=1u l=3.48u
xrs11 t10 t11 vss rhigh w=1u l=3.48u
xrs12 t11 t12 vss rhigh w=1u l=3.48u
xrs13 t12 t13 vss rhigh w=1u l=3.48u
xrs14 t13 t14 vss rhigh w=1u l=3.48u
xrs15 t14 t15 vss rhigh w=1u l=3.48u
xrs16 t15 t16 vss rhigh w=1u l=3.48u
xrs17 t16 t17 vss rhigh w=1u l=3.48u
xrs18 t17 t18 vss rhigh w=1u l=3.48u
xrs19 t18 t19 vss rhigh w=1u l=3.48u
xrs20 t19 t20 vss rhigh w=1u l=3.48u
xrs21 t20 t21 vss rhigh w=1u l=3.48u
xrs22 t21 t22 vss rhigh w=1u l=3.48u
xrs23 t22 t23 vss rhigh w=1u l=3.48u
xrs24 t23 t24 vss rhigh w=1u l=3.48u
xrs25 t24 t25 vss rhigh w=1u l=3.48u
xrs26 t25 t26 vss rhigh w=1u l=3.48u
xrs27 t26 t27 vss rhigh w=1u l=3.48u
xrs28 t27 t28 vss rhigh w=1u l=3.48u
xrs29 t28 t29 vss rhigh w=1u l=3.48u
xrs30 t29 t30 vss rhigh w=1u l=3.48u
xrs31 t30 t31 vss rhigh w=1u l=3.48u

* lower string, 7 units
xrl1 t31 l1 vss rhigh w=0.5u l=35.9u
xrl2 l1 l2 vss rhigh w=0.5u l=35.9u
xrl3 l2 l3 vss rhigh w=0.5u l=35.9u
xrl4 l3 l4 vss rhigh w=0.5u l=35.9u
xrl5 l4 l5 vss rhigh w=0.5u l=35.9u
xrl6 l5 l6 vss rhigh w=0.5u l=35.9u
xrl7 l6 lo vss rhigh w=0.5u l=35.9u

* test offset, 6.1 kOhm
* The search truncates to the highest code whose threshold lies at or below the forced 3.00 V, and
* the rail regulates half its hysteresis below that threshold, so a trim at the bare ratio lands
* about half a step plus half the hysteresis low. In test mode this segment lifts the tap by that
* ratio (0.53 % at typical); outside it the switch shorts the segment, which left the trim span at
* slow as it was (-8.62 %, +9.70 %, divider bench).
xro lo vss vss rhigh w=1u l=4.02u
xmo lo testb vss vss sg13_lv_nmos w=4u l=0.13u

* string compensation, in the string's ratio with the mux load on t16 counted below
* the upper string is compensated in three sections: each cap is large against its own section's
* capacitance to the substrate, while their series value, which sets the settling time, stays small
* xcc4 and xcb have their bottom plates on vss
xcc1 u10 vout cap_cmim w=17.5u l=17.5u
xcc2 u20 u10 cap_cmim w=17.5u l=17.5u
xcc3 t16 u20 cap_cmim w=16.9u l=16.9u
xcc4 t16 vss cap_cmim w=14.1u l=14.1u
xcc1b vout vss cparasitic c=46f
xcc2b u10 vss cparasitic c=46f
xcc3b u20 vss cparasitic c=43f
xcc1t u10 vss cparasitic c=14f
xcc2t u20 vss cparasitic c=14f
xcc3t t16 vss cparasitic c=13f
xcc4t t16 vss cparasitic c=9f

* tap compensation
* the mux is 0.1 to 2 MOhm, far too much to charge the comparator input in 5 ns, so the tap has
* its own divider: xct against xcb, the comparator input, the mux and the wire. xcb keeps the
* ratio while the comparator input moves between about 20 and 130 fF with its state and corner
xct tap vout cap_cmim w=5u l=5u
xcb tap vss cap_cmim w=8.1u l=8.1u
xctb vout vss cparasitic c=4f
xctt tap vss cparasitic c=1.2f
xcbt tap vss cparasitic c=3f

* mux, gates at vsel (vin while en = 1)
* the 31 conducting devices load the string, so they are small: l = 0.5 um has a lower threshold
* than minimum length and still passes 0.66 V at slow, 1.08 V, -20 C

* mux level 0, bit 0
xm0a t0 qb0 ma0 vss sg13_lv_nmos w=0.5u l=0.5u
xm0b t1 q0 ma0 vss sg13_lv_nmos w=0.5u l=0.5u
xm1a t2 qb0 ma1 vss sg13_lv_nmos w=0.5u l=0.5u
xm1b t3 q0 ma1 vss sg13_lv_nmos w=0.5u l=0.5u
xm2a t4 qb0 ma2 vss sg13_lv_nmos w=0.5u l=0.5u
xm2b t5 q0 ma2 vss sg13_lv_nmos w=0.5u l=0.5u
xm3a t6 qb0 ma3 vss sg13_lv_nmos w=0.5u l=0.5u
xm3b t7 q0 ma3 vss sg13_lv_nmos w=0.5u l=0.5u
xm4a t8 qb0 ma4 vss sg13_lv_nmos w=0.5u l=0.5u
xm4b t9 q0 ma4 vss sg13_lv_nmos w=0.5u l=0.5u
xm5a t10 qb0 ma5 vss sg13_lv_nmos w=0.5u l=0.5u
xm5b t11 q0 ma5 vss sg13_lv_nmos w=0.5u l=0.5u
xm6a t12 qb0 ma6 vss sg13_lv_nmos w=0.5u l=0.5u
xm6b t13 q0 ma6 vss sg13_lv_nmos w=0.5u l=0.5u
xm7a t14 qb0 ma7 vss sg13_lv_nmos w=0.5u l=0.5u
xm7b t15 q0 ma7 vss sg13_lv_nmos w=0.5u l=0.5u
xm8a t16 qb0 ma8 vss sg13_lv_nmos w=0.5u l=0.5u
xm8b t17 q0 ma8 vss sg13_lv_nmos w=0.5u l=0.5u
xm9a t18 qb0 ma9 vss sg13_lv_nmos w=0.5u l=0.5u
xm9b t19 q0 ma9 vss sg13_lv_nmos w=0.5u l=0.5u
xm10a t20 qb0 ma10 vss sg13_lv_nmos w=0.5u l=0.5u
xm10b t21 q0 ma10 vss sg13_lv_nmos w=0.5u l=0.5u
xm11a t22 qb0 ma11 vss sg13_lv_nmos w=0.5u l=0.5u
xm11b t23 q0 ma11 vss sg13_lv_nmos w=0.5u l=0.5u
xm12a t24 qb0 ma12 vss sg13_lv_nmos w=0.5u l=0.5u
xm12b t25 q0 ma12 vss sg13_lv_nmos w=0.5u l=0.5u
xm13a t26 qb0 ma13 vss sg13_lv_nmos w=0.5u l=0.5u
xm13b t27 q0 ma13 vss sg13_lv_nmos w=0.5u l=0.5u
xm14a t28 qb0 ma14 vss sg13_lv_nmos w=0.5u l=0.5u
xm14b t29 q0 ma14 vss sg13_lv_nmos w=0.5u l=0.5u
xm15a t30 qb0 ma15 vss sg13_lv_nmos w=0.5u l=0.5u
xm15b t31 q0 ma15 vss sg13_lv_nmos w=0.5u l=0.5u

* mux level 1, bit 1
xm16a ma0 qb1 mb0 vss sg13_lv_nmos w=0.5u l=0.5u
xm16b ma1 q1 mb0 vss sg13_lv_nmos w=0.5u l=0.5u
xm17a ma2 qb1 mb1 vss sg13_lv_nmos w=0.5u l=0.5u
xm17b ma3 q1 mb1 vss sg13_lv_nmos w=0.5u l=0.5u
xm18a ma4 qb1 mb2 vss sg13_lv_nmos w=0.5u l=0.5u
xm18b ma5 q1 mb2 vss sg13_lv_nmos w=0.5u l=0.5u
xm19a ma6 qb1 mb3 vss sg13_lv_nmos w=0.5u l=0.5u
xm19b ma7 q1 mb3 vss sg13_lv_nmos w=0.5u l=0.5u
xm20a ma8 qb1 mb4 vss sg13_lv_nmos w=0.5u l=0.5u
xm20b ma9 q1 mb4 vss sg13_lv_nmos w=0.5u l=0.5u
xm21a ma10 qb1 mb5 vss sg13_lv_nmos w=0.5u l=0.5u
xm21b ma11 q1 mb5 vss sg13_lv_nmos w=0.5u l=0.5u
xm22a ma12 qb1 mb6 vss sg13_lv_nmos w=0.5u l=0.5u
xm22b ma13 q1 mb6 vss sg13_lv_nmos w=0.5u l=0.5u
xm23a ma14 qb1 mb7 vss sg13_lv_nmos w=0.5u l=0.5u
xm23b ma15 q1 mb7 vss sg13_lv_nmos w=0.5u l=0.5u

* mux level 2, bit 2
xm24a mb0 qb2 mc0 vss sg13_lv_nmos w=0.5u l=0.5u
xm24b mb1 q2 mc0 vss sg13_lv_nmos w=0.5u l=0.5u
xm25a mb2 qb2 mc1 vss sg13_lv_nmos w=0.5u l=0.5u
xm25b mb3 q2 mc1 vss sg13_lv_nmos w=0.5u l=0.5u
xm26a mb4 qb2 mc2 vss sg13_lv_nmos w=0.5u l=0.5u
xm26b mb5 q2 mc2 vss sg13_lv_nmos w=0.5u l=0.5u
xm27a mb6 qb2 mc3 vss sg13_lv_nmos w=0.5u l=0.5u
xm27b mb7 q2 mc3 vss sg13_lv_nmos w=0.5u l=0.5u

* mux level 3, bit 3
xm28a mc0 qb3 md0 vss sg13_lv_nmos w=0.5u l=0.5u
xm28b mc1 q3 md0 vss sg13_lv_nmos w=0.5u l=0.5u
xm29a mc2 qb3 md1 vss sg13_lv_nmos w=0.5u l=0.5u
xm29b mc3 q3 md1 vss sg13_lv_nmos w=0.5u l=0.5u

* mux level 4, bit 4
xm30a md0 qb4 tap vss sg13_lv_nmos w=0.5u l=0.5u
xm30b md1 q4 tap vss sg13_lv_nmos w=0.5u l=0.5u

* enable inverter and select supply header, thick oxide for their off leakage
xmei enb en vss vss sg13_hv_nmos w=0.7u l=0.6u
xmep enb en vin vin sg13_hv_pmos w=1.25u l=0.5u
xmh vsel enb vin vin sg13_hv_pmos w=2.5u l=0.5u

* code select, code = test ? sar : trim
xit testb test vsel vss ar_divider_inv
xs0a ns0 test sar0 vsel vss ar_divider_nand2
xs0b nt0 testb trim0 vsel vss ar_divider_nand2
xs0c q0 ns0 nt0 vsel vss ar_divider_nand2
xi0 qb0 q0 vsel vss ar_divider_inv
xs1a ns1 test sar1 vsel vss ar_divider_nand2
xs1b nt1 testb trim1 vsel vss ar_divider_nand2
xs1c q1 ns1 nt1 vsel vss ar_divider_nand2
xi1 qb1 q1 vsel vss ar_divider_inv
xs2a ns2 test sar2 vsel vss ar_divider_nand2
xs2b nt2 testb trim2 vsel vss ar_divider_nand2
xs2c q2 ns2 nt2 vsel vss ar_divider_nand2
xi2 qb2 q2 vsel vss ar_divider_inv
xs3a ns3 test sar3 vsel vss ar_divider_nand2
xs3b nt3 testb trim3 vsel vss ar_divider_nand2
xs3c q3 ns3 nt3 vsel vss ar_divider_nand2
xi3 qb3 q3 vsel vss ar_divider_inv
xs4a ns4 test sar4 vsel vss ar_divider_nand2
xs4b nt4 testb trim4 vsel vss ar_divider_nand2
xs4c q4 ns4 nt4 vsel vss ar_divider_nand2
xi4 qb4 q4 vsel vss ar_divider_inv

* unburned trim pins read code 0, the lowest vout (second review, case 3): a half keeper on each
* pin, an inverter on vsel driving a weak nmos to vss. A pin at 0 turns its keeper on and stays at 0;
* a fuse driving 1 overpowers it (about 5 uA at full gate, l = 4 um) and turns it off, so no static
* current flows at any code; vsel = 0 in shutdown, so the keepers are off there too
xk0 kb0 trim0 vsel vss ar_divider_inv
xmk0 trim0 kb0 vss vss sg13_lv_nmos w=0.15u l=4u
xk1 kb1 trim1 vsel vss ar_divider_inv
xmk1 trim1 kb1 vss vss sg13_lv_nmos w=0.15u l=4u
xk2 kb2 trim2 vsel vss ar_divider_inv
xmk2 trim2 kb2 vss vss sg13_lv_nmos w=0.15u l=4u
xk3 kb3 trim3 vsel vss ar_divider_inv
xmk3 trim3 kb3 vss vss sg13_lv_nmos w=0.15u l=4u
xk4 kb4 trim4 vsel vss ar_divider_inv
xmk4 trim4 kb4 vss vss sg13_lv_nmos w=0.15u l=4u

* vout discharge while en = 0, 100 pF from 3 V to 0.1 V in about 6 us at slow
xmd vout enb vss vss sg13_hv_nmos w=2.7u l=0.6u

* wire loads
xwvout vout vss cparasitic c=5f
xwtap tap vss cparasitic c=3f
xwlo lo vss cparasitic c=2f
xwsel vsel vss cparasitic c=3f
xwenb enb vss cparasitic c=2f
xwq0 q0 vss cparasitic c=4f
xwqb0 qb0 vss cparasitic c=4f
xwq1 q1 vss cparasitic c=3f
xwqb1 qb1 vss cparasitic c=3f
xwq2 q2 vss cparasitic c=2f
xwqb2 qb2 vss cparasitic c=2f
xwq3 q3 vss cparasitic c=2f
xwqb3 qb3 vss cparasitic c=2f
xwq4 q4 vss cparasitic c=2f
xwqb4 qb4 vss cparasitic c=2f

.ends ar_divider

.subckt ar_divider_inv y a vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends ar_divider_inv

.subckt ar_divider_nand2 y a b vdd vss
xmna y a n1 vss sg13_lv_nmos w=0.5u l=0.13u
xmnb n1 b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends ar_divider_nand2
