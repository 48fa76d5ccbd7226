synthetic stress stimulus with known terminal voltages
.include stress_parent.spice
xdut a b c 0 probe_top
xtop b 0 cap_cmim w=5u l=5u
va a 0 pwl(0 0 2n 0 3n -1.5 12n -1.5 13n 0)
vb b 0 pwl(0 0 5n 0 6n 1.0 15n 1.0 16n 0)
vc c 0 pwl(0 0 8n 0 9n 1.9 20n 1.9 21n 0)
.tran 0.1n 25n
.end
