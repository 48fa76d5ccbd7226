# An earlier wake in the stress bench lowers hv at fast by 20 mV

## Failure

To cut the stress bench's CPU, its sequence was moved 0.7 us earlier after the VIN ramp: wake at
0.3 us instead of 1 us, driver toggling from 5.8 us, shutdown at 7.3 us, second wake at 9.3 us,
end at 9.8 us (instead of 12 us). Bench runs of 2026-12-25, before and after, volts:

| corner | hv_max_v | cmim_max_v | lv_max_v | CPU s |
|---|---|---|---|---|
| typ_1p20V_27C | 3.0819, 3.0845 | 3.0819, 3.0752 | 1.4718, 1.4718 | 1125, 774 |
| slow_1p08V_m20C | 3.1434, 3.1292 | 3.0696, 3.0787 | 1.2872, 1.2880 | 1201, 849 |
| fast_1p32V_85C | 3.1505, 3.1306 | 3.0584, 3.0614 | 1.5334, 1.5366 | 1082, 745 |

hv at fast moved by 19.9 mV, more than a tenth of its margin (15 mV), and at slow by 14.2 mV.

## Cause

hv at fast is set 54 ns after the first wake (pump switches, drain to source): the state that the
circuit has reached with en low sets the first boost's step, and 0.1 us after the ramp it is not
the state of 0.8 us after it. hv at slow is set at the first driver toggle (level shifter xn1,
drain to gate), which samples VOUT at a point of its ripple: a trajectory that is not a pure time
shift lands the toggle elsewhere in the cycle.

## Fix

Dropped. The bench keeps its sequence up to the second wake and ends 0.5 us after it (10.5 us):
every figure's maximum and every device's maximum above 1.38 V lies before 10.3 us at every
corner (per-device table of the 12 us runs), so the figures are those of the 12 us run.
