# Clock driver: inverters wired output first

The first run of the pump bench delivered 3 uA and drew 583 uA; b1n and b2n stayed near 0 V, so every
transfer switch was on and the chain shorted VOUT back to VIN.

Cause: the inverter subcircuit takes its input first, but four instances (test, run and the two boost
pre-drivers) were written output first, copying the NAND and NOR port order. The boost pre-driver then
fought its own input and sat at mid-rail.

Fix: every gate of the block now takes its output first except the inverters, which take their input
first; each instance was checked against that order. The pump bench (typical) then delivered 52 uA.
