# Clock driver: boost released after its phase had fallen

At typical the boost phases rose 0.5 to 0.8 ns after their pump phase had fallen, so each switch was
still boosted while its lower terminal dropped, and VOUT lost charge back into the pump at every
falling edge (a 1.5 mA spike of reverse current in the pump bench).

Cause: the boost path (NAND, taper and the sg13_hv output stage on 3 pF) was slower than the pump
phase chain, and both started from the same edge.

Fix: each pump phase is now held high until its boost phase is seen high again (p = x or not b), so
the order no longer rests on matched delays. The boost still falls only once its phase is seen high.
