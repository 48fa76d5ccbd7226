# adaptrail: review table

The project's own table of the design review's findings (F1 to F9, from "adaptrail: design review
of the first plan") and of the cases of the second review of the plan (R2-1 to R2-3). Each row
names the bench, row or test that shows it closed, or says what still stands open. Figures are
from the schematic (no layout is drawn yet); the run that made each is named in the README's
table of results. doc/design_review.rst keeps the short table of the same cases with their
severity.

## First review

| id | finding, in short | state | shown by |
|---|---|---|---|
| F1 | boost clocks of the wrong polarity; nothing held the switches off when the clocks stopped | closed on the schematic at typical | b1n/b2n are active low and rest high (ar_clkdrv); each switch has a keeper to its own well and a 1 MOhm gate-to-well resistor (ar_pump). top_reg prints reverse_ua, the current from VOUT back to VIN in a burst gap: 2.6 pA at typical against the own row's 0.1 uA. The stress bench starts from a VIN ramp with en low |
| F2 | ripple budget broke at fast | built; the ripple row is measured at every corner | cap_cmim across the upper divider (ar_divider); ripple row (top_reg): 50 mV at typical. Comparator hysteresis spreads to 6.9 mV at the input under mismatch (notes/comp-hysteresis-spread.md), more than the budget's 4 mV |
| F3 | trim placed a static trip point, not the regulated mean | built; closed at typical | each trial starts from code 31, the result is rounded (rtl/ar_trim.sv); the trim bench trims at 27 C and VIN 1.20 V and regulates at the corner in one ngspice run (scripts/trim_bench.py, tests/test_trim.py): 2.989 V after trim at typical (code 15). A part that needs code 30 is trimmed to 31 (notes/trim-top-codes.md) |
| F4 | an sg13_lv power-gate header leaks too much | built | sg13_hv header with a cap_cmim reservoir (ar_clkdrv); shutdown bench with ck toggling at the pins: 2.9 nA at typical; the row is held at fast, 85 C |
| F5 | trim span missed 8% by construction | closed on the schematic | 16 steps below nominal, 15 above: -8.66% and +9.75% at typical (divider bench) |
| F6 | the rail woke with its trim path unpowered | closed on the schematic | VIN-domain select code = test ? sar : trim (ar_divider); startup, shutdown and stress benches start from shutdown with the logic domain at 0 |
| F7 | comparator headroom did not measure saturation | closed on the schematic | comp bench prints the least VDS - VDSAT of tail and both input devices at 0.6 V, VIN 1.08 V: 117 mV at typical, row comp_headroom |
| F8 | the model evaluated efficiency at the wrong operating point | open: the model is not built | row model_efficiency stands in signoff/pending with the model |
| F9 | CI did not fit 30 minutes | open in part | .ci/run prints the CI time; the trim bench continues the closed loop from the forced state; top_reg takes all its figures from one run. Whole-circuit runs take 2 to 7 minutes each (README, bench times) |

## Second review of the plan

| id | case, in short | state | shown by |
|---|---|---|---|
| R2-1 | a second wake while the pump capacitors still hold their charge puts about 3.8 V across the last switch | still open, listed | the stress bench wakes a second time 20 us after shutdown (benches/stress.sp); at typical the last switch reaches 3.25 V. The inner nodes are not discharged in shutdown yet. signoff/pending: second_wake_discharge |
| R2-2 | the boost clocks can't give the switches 1.5 V of gate drive | held; still open, listed | pump bench at slow_1p08V_m20C (VOUT held at 3.0 V) gave 14 to 16 uA against the 35 uA start-up budget. The sg13_hv clock doubler is not built. signoff/pending: pump_gate_drive, and the startup row at slow |
| R2-3 | the unburned trim code is undefined, so an untrimmed part can regulate above 3.3 V | fixed | ar_divider holds each open trim pin at 0 with a half keeper, so an unburned part reads code 0, the lowest VOUT. Own row unburned_code (divider bench: pins open after a VIN ramp): -8.66% from nominal at typical, the code-0 ratio. The stress bench runs at code 16, above code 0; the datasheet's tester procedure applies a code above 16 only to a part whose search returned it |
