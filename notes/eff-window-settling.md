# The efficiency windows lay in the settling after a wake

## Failure

The efficiency bench and the model bench's rail run took their windows 1.5 or 2 us to 3.8 us
after a wake from VOUT = 2.95 V (.ic), which the divider's shutdown discharge had taken to about
2.67 V by en. At slow_1p08V_m20C the bench read 37.6 % (CI run of 2026-12-26 14:12), but the limit
cycle was still settling there: VOUT's mean was still falling, so part of the load's charge came
from the decap and not from VIN.

## Runs

The efficiency deck (code 16, 150 kOhm, the benches' pins and clock) run on to 12 us with VOUT,
cmp and VIN's current written out (`ngspice` on copies of the sign-off's decks, 2026-12-27, after
the boost latches' shutdown clamp), efficiency over each pair of whole limit cycles:

| start | corner | step | pairs from the cmp rise at | efficiency |
|---|---|---|---|---|
| wake | slow | 0.2 ns | 2.56, 3.87, 5.11, 6.30, 7.14, 8.55 us | 39.9, 32.4, 31.3, 30.9, 30.7, 30.8 % |
| wake | typical | 0.2 ns | 1.72, 2.73, 3.59, 5.25, 8.01, 11.05 us | 33.9, 28.0, 27.0, 26.7, 26.8, 26.8 % |
| wake | fast | 0.1 ns | 1.63, 2.87, 4.06, 6.29, 8.07, 10.59 us | 23.9, 22.2, 22.1, 22.1, 22.1, 22.1 % |
| operating point | slow | 0.1 ns | 0.33, 1.17, 1.93, 3.35, 4.89, 7.14 us | 44.7, 32.9, 30.7, 30.9, 30.7, 30.7 % |
| operating point | typical | 0.1 ns | 0.37, 1.21, 2.04, 3.70, 5.63, 7.01 us | 26.9, 27.0, 26.9, 26.9, 26.9, 26.9 % |
| operating point | fast | 0.1 ns | 0.51, 1.41, 2.00, 3.93, 5.11, 7.04 us | 22.2, 22.2, 22.3, 22.2, 22.1, 22.2 % |

The woken run at slow stopped at 9.86 us ("timestep too small"), the others ran to their end
(12 us woken, 8 us from the operating point); the woken run at fast took 0.1 ns, since at 0.2 ns
it stopped at 0.60 us.

After a wake the limit cycle settles some 6 us after en at slow and 4 us at typical. From the
operating point with VIN and en up and VOUT at 2.95 V (.ic) it settles by 2 us at every corner, to
the same efficiency as the woken run's late pairs (within 0.1 point at typical, where the two runs
took different steps). Over the window from the first cmp rise after 2 us to the first after
3.8 us the operating-point runs gave 26.87, 30.75 and 22.12 %, and over 4 to 7.5 us 26.84, 30.74
and 22.12 %.

## Fix

The efficiency bench and the model bench's rail run start from the operating point (VIN and en
up, VOUT at 2.95 V) and take their windows from the first cmp rise after 2 us to the first after
3.8 us. The efficiency bench takes 0.1 ns, as the model bench does: its wake at fast stopped at
0.2 ns once the boost latches had their shutdown clamp (notes on the boost latches in a long
shutdown). Bench runs (`signoff sim` at the three corners, 2026-12-27): efficiency 26.87, 30.75
and 22.12 % at typical, slow and fast; the model bench's transistors the same, against the
model's 28.25, 32.55 and 23.98 % (errors 5.1, 5.9 and 8.4 %). CPU: 1295 s for the efficiency
bench's three runs and 1866 s for the model bench's, against about 1080 and 2450 s before.
The plots' efficiency runs (scripts/plots_bench.py eff) build their deck from the model bench's
and start from the same operating point, their windows from 2 us.
The CI run of 2026-12-27 04:13 (clean clone of d6731a2) gave the same figures: efficiency 26.87,
30.75 and 22.12 %, model errors 5.1, 5.9 and 8.4 %, and the plots' 20 uA point (`make plots`,
2026-12-27) 26.9 %, the efficiency bench's deck and window at typical.
