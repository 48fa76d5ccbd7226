# Comparator stalled at the thick output inverter

## Failure

The first cut of the current-ratio comparator (pair 20 um / 1 um, diode loads 0.5 um / 0.5 um,
gain stage at twice the load current, the thick-oxide inverter driven straight from s2) took 53 ns
up and 67 ns down at 2 mV overdrive (typical, VIN 1.08 V, schematic), against 30 ns. Longer loads
and mirrors (1 um and 2 um) made it 58 to 75 ns.

## Cause

Not the first stage: s2 reached 0.6 V within 15 ns of the step. There it sat for 40 ns while out
fell, because the thick inverter's threshold is about 0.6 V, where its 0.7 V devices conduct only a
subthreshold current, and its miller charge held s2 back. With no regenerative loads, nothing ahead
of the inverter adds gain once s2 nears the trip point, and the hysteresis switch acts only when
out has fallen below its own threshold.

## Fix

A thin-oxide gate between s2 and the thick inverter, s3 = not (s2 and en), which trips near VIN / 2
with gain and small input capacitance; the gain stage's sides were swapped so that out keeps its
sense. The same cell then switched in 17 to 18 ns at typical and 25 to 26 ns at slow. The en input
of the gate also replaces the pull-up that forced out low while disabled.
