.subckt probe_top in1 in2 in3 vss
xhv in1 in2 in3 vss probe_hv
xlv in1 in2 vss probe_lv
r1 in2 inner 100
r2 inner in3 100
xcap in3 inner probe_cap
XLVP in2 in1 vss vss sg13_lv_pmos w=1u l=0.13u
.ends probe_top
