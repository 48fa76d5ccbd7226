# adaptrail: review table

The project's own table of the design review's findings (F1 to F9, from "adaptrail: design review
of the first plan") and of the cases of the second review of the plan (R2-1 to R2-3). Each row
names the bench, row or test that shows it closed, or says what still stands open. Figures are
from the schematic (no layout is drawn yet); the run that made each is named in the README's
table of results.

## First review

| id | finding, in short | state | shown by |
|---|---|---|---|
| F1 | boost clocks of the wrong polarity; nothing held the switches off when the clocks stopped | closed on the schematic at typical | b1n/b2n are active low and rest high (ar_clkdrv); each switch has a keeper to its own well and a 1 MOhm gate-to-well resistor (ar_pump). top_reg prints reverse_ua, the current of the last switch in a burst gap (own row reverse_current, at most 0.1 uA); the stress bench starts from a VIN ramp with en low |
| F2 | ripple budget broke at fast | open at fast until its run is read | cap_cmim across the upper divider (ar_divider); the ripple row at every corner (top_reg); the divider bench's tap lag. Comparator hysteresis spreads to 6.9 mV at the input under mismatch (notes/comp-hysteresis-spread.md), more than the budget's 4 mV |
| F3 | trim placed a static trip point, not the regulated mean | built; figures per corner in signoff/pending where missed | each trial starts from code 31, the result is rounded (rtl/ar_trim.sv); the trim bench trims at 27 C and VIN 1.20 V and regulates at the corner in one ngspice run (scripts/trim_bench.py, tests/test_trim.py); rows vout_trimmed and vout_trimmed_mismatch. A part that needs code 30 is trimmed to 31 (notes/trim-top-codes.md), listed |
| F4 | an sg13_lv power-gate header leaks too much | built; measured at fast, 85 C | sg13_hv header 200 um with a cap_cmim reservoir (ar_clkdrv); shutdown bench with ck toggling at the pins, row shutdown_current |
| F5 | trim span missed 8% by construction | closed on the schematic | 16 steps below nominal, 15 above; trim_span_low and trim_span_high met at every corner (divider bench: -8.6% and +9.7%) |
| F6 | the rail woke with its trim path unpowered | closed on the schematic | VIN-domain select code = test ? sar : trim (ar_divider); startup, shutdown and stress benches start from shutdown with the logic domain at 0 |
| F7 | comparator headroom did not measure saturation | closed on the schematic | comp bench prints the least VDS - VDSAT of tail and both input devices at 0.6 V, VIN 1.08 V: 96 to 119 mV over the corners, row comp_headroom |
| F8 | the model evaluated efficiency at the wrong operating point | open: the model is not built | row model_efficiency stands in signoff/pending with the model |
| F9 | CI did not fit 30 minutes | open in part | .ci/run prints the CI time; the trim bench continues the closed loop from the forced state; top_reg takes all its figures from one run. Whole-circuit runs take 3 to 13 minutes each, against the plan's 3-minute bound for a single run (README, bench times) |

## Second review of the plan

| id | case, in short | state | shown by |
|---|---|---|---|
| R2-1 | a second wake while the pump capacitors still hold their charge puts about 3.8 V across the last switch | still open, listed | the stress bench now wakes a second time 20 us after shutdown (benches/stress.sp); the inner nodes are not discharged in shutdown yet. signoff/pending: second_wake_discharge |
| R2-2 | the boost clocks can't give the switches 1.5 V of gate drive | held for the plan; still open, listed | pump bench at slow_1p08V_m20C (VOUT held at 3.0 V): 14 to 16 uA against the 35 uA start-up budget, gate drive about 0.7 V. The hv clock doubler is not built. signoff/pending: pump_gate_drive, and the startup row at slow |
| R2-3 | the unburned trim code is undefined, so an untrimmed part can regulate above 3.3 V | fixed | unburned fuse pins read 0 (code 0, the lowest VOUT) in the datasheet; the stress bench runs at the nominal code 16, above code 0; the datasheet's tester procedure applies a code above 16 only to a part whose search returned it |
