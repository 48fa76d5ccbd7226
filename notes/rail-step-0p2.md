# The whole-rail benches at a 0.2 ns largest step

## Question

The kit notes' finding that ripple moved by 17 to 31 % between a 0.1 and a 0.2 ns largest step was
made while the comparator could decide two or three times within 20 ns of an edge. Would 0.2 ns
hold every whole-rail figure within a tenth of its margin, with no run stopping, once the
comparator decides once? It would save about a third of those benches' CPU.

## Runs

Each whole-rail bench at each corner at 0.1 ns and at 0.2 ns (`signoff sim ... --samples 0`,
2026-12-25, both sets side by side on the 8-core machine), with the steered comparator of the
notes on the chatter at a burst's start, before its tie of hd to vin in shutdown was added (an
sg13_hv_pmos whose gate is en, off while the rail runs).

| bench, figure | typical 0.1 / 0.2 ns | slow 0.1 / 0.2 ns | fast 0.1 / 0.2 ns | a tenth of the margin |
|---|---|---|---|---|
| top_reg, mean VOUT | 2.9760 / 2.9758 V | 3.0080 / 3.0077 V | 2.9528 / 2.9530 V | 21 mV |
| top_reg, ripple | 52.59 / 52.61 mV | 57.11 / 56.67 mV | 35.97 / 36.23 mV | 6.3 mV |
| top_reg, supply current | 99.8 / 100.3 uA | 82.1 / 82.3 uA | 124.0 / 125.2 uA | 7.5 uA |
| startup, settling | 4.785 / 4.785 us | 5.188 / 5.187 us | 4.735 / 4.735 us | 0.48 us |
| stress, hv | 3.072 / 3.070 V | 3.145 / 3.139 V | 3.151 / 3.151 V | 15 mV |
| stress, lv | 1.585 / 1.583 V | 1.288 / 1.314 V | 1.886 / 1.891 V (over its row, see below) | 6.5 to 36 mV |
| trim, trimmed mean | 2.9985 / 2.9984 V | 3.0338 / 3.0334 V | 2.9915 / 2.9916 V | 2.6 mV |
| trim, trimmed ripple | 25.7 / 25.7 mV | 51.0 / 50.9 mV | 30.4 / 30.4 mV | 6.9 mV |
| eff, efficiency | stopped at both | 37.71 / 37.58 % | 22.27 / 22.14 % | 0.43 % |
| model | stopped at both | stopped at both | finished / stopped (pump deck, 0.18 us) | |

Every figure that both steps gave moved by less than a tenth of its margin. The efficiency bench
at typical and the model bench stopped at both steps (notes on the steered comparator's stops),
and the model's pump deck stopped at 0.2 ns at fast. The lv figure at fast was over its row at
both steps, from the comparator's node hd at a shutdown (since mended in the attempt). The run
folders' first to last file, with the machine full: startup 654 to 1003 s at 0.1 ns against 398
to 604 s at 0.2 ns, stress 1002 to 1162 s against 577 to 677 s, top_reg 402 to 455 s against 273
to 322 s.

Once the comparator landed with that tie, the efficiency bench at typical ran at both steps
(bench runs of 2026-12-25): efficiency 28.51 / 28.61 % (a tenth of the margin to the stretch row,
25 %: 0.35 %), cmp's shortest gap 121.7 / 147.1 ns (row at least 50 ns).

## In CI

The CI run of 2026-12-25 23:46 (clean clone of 7b43851, the landed comparator) ran top_reg,
startup, stress, eff and the trim bench's regulations at 0.2 ns:
- top_reg at typical stopped at 2.7497 us ("timestep too small"), and the stress bench at fast at
  6.117 us. Both had finished at 0.2 ns in the bench runs above, on the comparator without the
  shutdown tie: a step that finishes one trajectory is no proof for another (kit notes).
- The trim bench's regulations stopped at 0.2 ns in 3 of the 8 samples and ran again at a shorter
  step, as the bench does for any stop (its regulation_retries: 1, 1 and 2); none stopped at the
  corners.
- Against the 0.1 ns column above: startup 4.785 / 5.187 / 4.735 us (typical, slow, fast), equal
  to three digits; trimmed mean 2.9984 / 3.0334 / 2.9895 V (fast moved 2.0 mV, a tenth of the
  margin is 2.6 mV); trimmed ripple 25.7 / 50.9 / 30.7 mV; efficiency 28.61 / 37.57 / 22.17 %
  (typical against 28.51 % at 0.1 ns in the bench run above).

## Result

top_reg and the stress bench stay at 0.1 ns, since each stopped at 0.2 ns in CI. startup and eff
take 0.2 ns: their figures held within a tenth of their margins at every corner, and none of their
runs stopped at 0.2 ns, in the bench runs or in CI. The trim bench's regulations take 0.2 ns with
their retries at 0.1 and 0.07 ns: a regulation that stops is run again at the shorter step, so no
figure comes from a stopped run. An estimate, not a measurement: a run at 0.2 ns took 0.58 to
0.71 of its wall at 0.1 ns in the bench runs above (top_reg, startup, stress), so 22 regulations at
0.2 ns and four retries at 0.1 ns cost about 0.75 to 0.9 of 22 regulations at 0.1 ns. The model
bench stays at 0.1 ns: its pump deck, which holds no comparator, stopped at 0.2 ns at fast.
