.subckt probe_hv d g s b
xn1 d g s b sg13_hv_nmos w=1u l=0.45u
xp1 g b b b sg13_hv_pmos w=1u
+ l=0.4u
.ends probe_hv

.subckt probe_lv a b vss
r1 a mid 100
r2 mid b 100
* kit wire load, not a rated device
xwire a mid cparasitic c=5f
xn1 mid a VSS vss sg13_lv_nmos w = 1u l = 0.13u   $ gate on the port, drain on the inner node
.ends

.subckt probe_cap top bot
xc2 0 bot cap_cmim w={5u} l={5u} ; plus plate at ground
.ends
