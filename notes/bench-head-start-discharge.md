# The whole-rail benches' head start is mostly lost before the wake

## Failure

benches/eff.sp and benches/top_reg.sp start VOUT at 2.95 V (.ic) so that regulation begins soon,
and their comment said it began within a microsecond. The plots' efficiency runs (`make plots`,
2026-12-25, typical corner, the eff deck's stimulus) found the first burst ending near 1.6 us at
20 uA and near 2.5 us at 40 uA.

## Cause

The divider discharges VOUT while en is low (its shutdown pull-down), and en rises only at 0.3 us:
the rail falls from 2.95 V to about 2.67 V before the pump starts, and the first burst must bring
it back up.

## Fix

None to the circuit: the discharge is the shutdown behaviour that the specification asks for. The
benches' comments now say so. Their windows start at 2 us (eff, top_reg), after the first burst
at 20 uA and below; the plots' runs choose their windows per load. A 40 uA run from this stimulus
needs its window after 2.5 us.
