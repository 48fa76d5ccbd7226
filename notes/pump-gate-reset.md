# Pump: switch gates kept to their wells could not be boosted

With each switch gate returned to its n-well by a keeper gated from the lower terminal, the pump bench
(typical, VOUT held at 3.0 V) delivered 20 uA, and with the pump started from zero the gates stayed low
while every pump node sat at 3 V.

Cause: at rest the gate sits at the upper terminal, a full stage above the terminal that becomes the
source in the next window. A boost of about 0.85 VIN cannot cover that stage and still give overdrive,
and a keeper referred to the well can only pull the gate to within a threshold of its own gate level.
Where lower and upper terminals were equal (all switches on), no keeper conducted at all.

Fix: the keeper now ties the gate to the upper terminal and is gated by the clock of the lower
terminal (p2 for the first switch). When the upper terminal's clock falls, the gate follows it down, so
the boost starts from one stage below; the keeper turns off as the lower terminal rises, before the
boost edge. A 1 Mohm rhigh from gate to well defines the gate when both terminals are equal. The pump
bench then delivered 52 uA at typical and 55 to 60 uA at fast.

Still open: at slow, -20 C, VIN 1.08 V the keeper runs out of overdrive before the gate has reached
the upper terminal (it stops about 0.4 V short), and the boost leaves about 0.7 V of gate drive, near
the threshold. The pump bench delivers 14 to 16 uA there against the 35 uA budget. Wider switches
(120 um) with a 2.2 pF boost capacitor gave 14 uA, no better. The remedy under study is a boost swing of
about 2 VIN from an sg13_hv clock doubler (the second review's case 2).
