.subckt ar_clkdrv vin vss en test cmp ck ckb p1 p2 b1n b2n

* enable, always on
* long-channel hv devices: this inverter sits across vin in shutdown
Xenp enb en vin vin sg13_hv_pmos w=1u l=0.5u
Xenn enb en vss vss sg13_hv_nmos w=1u l=0.5u

* power gate
* hv header: off current about 400 times below an lv device of the same width
* 400u / 0.8u: about 60 ohm at VSG = 1.08 V, slow, -20 C, so the rail sags under 20 mV on 300 uA;
* no hv device is drawn at its minimum length (notes on whole-circuit transients that stop with
* "timestep too small")
Xh vg enb vin vin sg13_hv_pmos w=400u l=0.8u ng=32
* reservoir: carries the edge currents of 8 pF of pump capacitance a phase
Xres vg vss cap_cmim w=104u l=104u

* run request, sampled while ck is low so that bursts hold whole cycles
Xtinv test testb vg vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xrun runb cmp testb vg vss ar_clkdrv_nand wn=0.6u wp=0.6u
Xrinv runb run vg vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xck1 ck ckn vg vss ar_clkdrv_inv wn=0.5u wp=1u
Xck2 ckn cki vg vss ar_clkdrv_inv wn=0.5u wp=1u
Xl1 run r1 ckn cki vg vss ar_clkdrv_latch
Xl2 r1 r2 cki ckn vg vss ar_clkdrv_latch
Xckb1 ckb ckbn vg vss ar_clkdrv_inv wn=0.5u wp=1u
Xckb2 ckbn ckbi vg vss ar_clkdrv_inv wn=0.5u wp=1u
Xg1 g1b cki r1 vg vss ar_clkdrv_nand wn=0.6u wp=0.6u
Xg2 g2b ckbi r2 vg vss ar_clkdrv_nand wn=0.6u wp=0.6u

* non-overlap: each phase starts only after the other phase has fallen; the long-channel
* inverters behind each p set about 1.5 ns at typical
Xx1 x1 g1b f2 vg vss ar_clkdrv_nor2 wn=0.6u wp=2.4u
Xx2 x2 g2b f1 vg vss ar_clkdrv_nor2 wn=0.6u wp=2.4u

* phase 1 chain: p1 is held high until b1n has risen again, so no switch is boosted while its
* clock falls
* b swings to vb2, about 2 vin, so it is sensed by a thick-oxide inverter
Xb1s b1n b1s vg vss ar_clkdrv_hvsense
Xo1 o1b x1 b1s vg vss ar_clkdrv_nor2 wn=0.3u wp=1.2u
Xa00 o1b a00 vg vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xa1 a00 a1 vg vss ar_clkdrv_inv wn=0.6u wp=1.2u
Xa2 a1 a2 vg vss ar_clkdrv_inv wn=2.4u wp=4.8u
Xa3 a2 a3 vg vss ar_clkdrv_inv wn=10u wp=20u
Xa4 a3 p1 vg vss ar_clkdrv_inv wn=40u wp=80u
Xf1a p1 f1n vg vss ar_clkdrv_inv wn=0.6u wp=1.2u
Xf1b f1n f1m vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u
Xf1c f1m f1k vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u
Xf1d f1k f1 vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u

* phase 2 chain
Xb2s b2n b2s vg vss ar_clkdrv_hvsense
Xo2 o2b x2 b2s vg vss ar_clkdrv_nor2 wn=0.3u wp=1.2u
Xc00 o2b c00 vg vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xc1 c00 c1 vg vss ar_clkdrv_inv wn=0.6u wp=1.2u
Xc2 c1 c2 vg vss ar_clkdrv_inv wn=2.4u wp=4.8u
Xc3 c2 c3 vg vss ar_clkdrv_inv wn=10u wp=20u
Xc4 c3 p2 vg vss ar_clkdrv_inv wn=40u wp=80u
Xf2a p2 f2n vg vss ar_clkdrv_inv wn=0.6u wp=1.2u
Xf2b f2n f2m vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u
Xf2c f2m f2k vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u
Xf2d f2k f2 vg vss ar_clkdrv_inv wn=0.3u wp=0.6u l=0.5u

* boost phase 1: low only once p1 is seen high, and released as soon as x1 falls
Xe1 e1b x1 f1 vg vss ar_clkdrv_nand wn=1u wp=1u
Xe1i e1b e1 vg vss ar_clkdrv_inv wn=1.5u wp=3u
Xe1j e1 e1c vg vss ar_clkdrv_inv wn=5u wp=10u
Xe1k e1c e1d vg vss ar_clkdrv_inv wn=5u wp=10u
Xbo1 e1d e1c enb b1n vb2 vss ar_clkdrv_boost

* boost phase 2
Xe2 e2b x2 f2 vg vss ar_clkdrv_nand wn=1u wp=1u
Xe2i e2b e2 vg vss ar_clkdrv_inv wn=1.5u wp=3u
Xe2j e2 e2c vg vss ar_clkdrv_inv wn=5u wp=10u
Xe2k e2c e2d vg vss ar_clkdrv_inv wn=5u wp=10u
Xbo2 e2d e2c enb b2n vb2 vss ar_clkdrv_boost

* doubled boost supply vb2, about 2 vin, from a cross-coupled doubler clocked by ck while en = 1,
* not by the comparator: it keeps vb2 full between bursts. Its two drive phases are complementary,
* since a gap with both flying nodes low would turn both pmos on backwards and drain vb2
* it stops in test mode, where the pump is gated off and nothing loads vb2
Xda1 da1 cki testb vg vss ar_clkdrv_nand wn=1.2u wp=2.4u
Xda2 da1 da vg vss ar_clkdrv_inv wn=6u wp=12u
Xdb1 db1 ckbi testb vg vss ar_clkdrv_nand wn=1.2u wp=2.4u
Xdb2 db1 db vg vss ar_clkdrv_inv wn=6u wp=12u
* 6 pF a phase: with 3 pF, vb2 sagged to 1.42 V in a burst at slow, -20 C (the hv nmos, its
* source at vin, has little overdrive left)
Xcd1 fl1 da cap_cmim w=64u l=64u
Xcd2 fl2 db cap_cmim w=64u l=64u
Xdn1 fl1 fl2 vin vss sg13_hv_nmos w=40u l=0.6u ng=4
Xdn2 fl2 fl1 vin vss sg13_hv_nmos w=40u l=0.6u ng=4
Xdp1 fl1 fl2 vb2 vb2 sg13_hv_pmos w=10u l=0.5u ng=2
Xdp2 fl2 fl1 vb2 vb2 sg13_hv_pmos w=10u l=0.5u ng=2
* reservoir, 8 pF
Xcr vb2 vss cap_cmim w=73u l=73u
* power-up: vb2 is held within a threshold of vin until the doubler runs, so b rests high
Xpre vb2 vb2 vin vb2 sg13_hv_pmos w=1u l=0.5u

* shutdown: vb2 returns to vin, so a wake soon after a shutdown starts with boosts as weak as at
* power-up. A full boost at that wake pulled n4 below vout while n3 still held its shutdown level
* (notes on pump switch s3 over its rating at a second wake, fast corner)
Xvsa vsa en vss vss sg13_hv_nmos w=1u l=0.6u
Xvsb vsh enb vss vss sg13_hv_nmos w=1u l=0.6u
Xvpa vsa vsh vb2 vb2 sg13_hv_pmos w=0.3u l=1u
Xvpb vsh vsa vb2 vb2 sg13_hv_pmos w=0.3u l=1u
Xvbr vin vsh vb2 vb2 sg13_hv_pmos w=4u l=0.5u

* shutdown: the gated rail is pulled down, so the chain settles at once and leaks at a fixed rail
Xvgd vg enb vss vss sg13_hv_nmos w=1u l=0.6u

* rest state in shutdown: the p outputs are held low
Xpk1 p1 enb vss vss sg13_hv_nmos w=1.3u l=0.6u
Xpk2 p2 enb vss vss sg13_hv_nmos w=1.3u l=0.6u

* wire loads
Xwp1 p1 vss cparasitic c=40f
Xwp2 p2 vss cparasitic c=40f
Xwb1 b1n vss cparasitic c=20f
Xwb2 b2n vss cparasitic c=20f
Xwvg vg vss cparasitic c=30f
Xwda da vss cparasitic c=122f
Xwdb db vss cparasitic c=122f
Xwfl1 fl1 vss cparasitic c=15f
Xwfl2 fl2 vss cparasitic c=15f
Xwvb2 vb2 vss cparasitic c=160f
.ends ar_clkdrv

.subckt ar_clkdrv_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
Xp y a vdd vdd sg13_lv_pmos w=wp l=l
Xn y a vss vss sg13_lv_nmos w=wn l=l
.ends ar_clkdrv_inv

.subckt ar_clkdrv_nand y a b vdd vss wn=0.6u wp=0.6u
Xpa y a vdd vdd sg13_lv_pmos w=wp l=0.13u
Xpb y b vdd vdd sg13_lv_pmos w=wp l=0.13u
Xna y a m vss sg13_lv_nmos w=wn l=0.13u
Xnb m b vss vss sg13_lv_nmos w=wn l=0.13u
.ends ar_clkdrv_nand

.subckt ar_clkdrv_nor2 y a b vdd vss wn=0.3u wp=1.2u
Xpa m a vdd vdd sg13_lv_pmos w=wp l=0.13u
Xpb y b m vdd sg13_lv_pmos w=wp l=0.13u
Xna y a vss vss sg13_lv_nmos w=wn l=0.13u
Xnb y b vss vss sg13_lv_nmos w=wn l=0.13u
.ends ar_clkdrv_nor2

* transparent while g is high (gb low)
.subckt ar_clkdrv_latch d q g gb vdd vss
Xtn d g s vss sg13_lv_nmos w=0.3u l=0.13u
Xtp d gb s vdd sg13_lv_pmos w=0.6u l=0.13u
Xi1 s qb vdd vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xi2 qb q vdd vss ar_clkdrv_inv wn=0.3u wp=0.6u
Xfn q gb s vss sg13_lv_nmos w=0.15u l=0.13u
Xfp q g s vdd sg13_lv_pmos w=0.15u l=0.13u
.ends ar_clkdrv_latch

* boost output stage on vb2: a level shifter from the vin-domain window (e high inside it) and
* two vb2 inverters. The output sees under 0.5 pF through the boost caps, so it is small
.subckt ar_clkdrv_boost e eb enb b vb2 vss
Xna ya e vss vss sg13_hv_nmos w=2u l=0.6u
Xnb yb eb vss vss sg13_hv_nmos w=2u l=0.6u
Xpa ya yb vb2 vb2 sg13_hv_pmos w=0.5u l=0.5u
Xpb yb ya vb2 vb2 sg13_hv_pmos w=0.5u l=0.5u
* rest state in shutdown: e and eb both sit at the dead gated rail, so yb is held low as eb holds
* it between bursts; left to leakage, xpb wins within milliseconds at 85 C and ya settles near
* half of vb2, where the inverter below conducts
Xnr yb enb vss vss sg13_hv_nmos w=0.3u l=0.6u
Xip pg ya vb2 vb2 sg13_hv_pmos w=3u l=0.5u
Xin pg ya vss vss sg13_hv_nmos w=1.5u l=0.6u
Xop b pg vb2 vb2 sg13_hv_pmos w=20u l=0.5u ng=2
Xon b pg vss vss sg13_hv_nmos w=10u l=0.6u ng=2
Xwya ya vss cparasitic c=2f
Xwyb yb vss cparasitic c=2f
Xwpg pg vss cparasitic c=4f
.ends ar_clkdrv_boost

.subckt ar_clkdrv_hvsense a y vdd vss
Xp y a vdd vdd sg13_hv_pmos w=1.2u l=0.5u
Xn y a vss vss sg13_hv_nmos w=0.6u l=0.6u
.ends ar_clkdrv_hvsense
