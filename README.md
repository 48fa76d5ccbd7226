# adaptrail

adaptrail is a regulated 3.0 V gate-drive rail for a wearable biopotential chip in IHP SG13G2. It is
pumped from the 1.2 V core supply (VIN 1.08 to 1.32 V), trimmed in production, and powers the level
shifter that drives an electrode-switch gate. A four-stage Dickson pump with gate-boosted sg13_hv
PMOS transfer switches runs in bursts of whole 20 MHz clock cycles, gated by a hysteretic
comparator that compares a trimmed rhigh divider with the 0.6 V reference. Its hysteresis is a
switched current, a twentieth of its tail current, so it is set by a ratio of matched devices and
the absolute temperature. The same comparator serves the production trim: in test mode it keeps no
memory, and a successive-approximation search in SystemVerilog (rtl/ar_trim.sv) finds the divider
code at a forced 3.00 V, so the comparator's offset and the divider's error are trimmed out
together. In test mode the divider's tap sits 0.53 % above its regulation ratio, which centres the
trimmed mean against the search's truncation and half the hysteresis.

Every analog block is hand-written SPICE on the kit's devices (cells/), one block a file, with the
reasons for the sizes beside the devices. The pump core ar_pump is drawn by a klayout.db script
(layout/ar_pump.py) from the kit's PCells and signed off on its extracted netlist (capacitance
only); the other blocks are simulated as schematics with estimated wire loads. The datasheet is
doc/datasheet.md, the design review table doc/design_review.rst.

## Block diagram

```
 CK,CKB 20 MHz --->+-----------+ p1 p2 b1n b2n +---------+ VOUT --+---------------+-------------+
 EN -------------->| ar_clkdrv |-------------->| ar_pump |------->| 100 pF cmim   | ar_lvlshift |--> DRV (2 pF)
 TEST ------------>| gate, NOV |               | 4 stage |        | (adaptrail)   |  IN (1.2 V)
                   +-----^-----+               +---------+        |               +-------------+
                         | cmp (1: VOUT low, run)                  v
                         +----------+-----------------------+------------+
                                    |                       | ar_comp    |<-- tap <----------+
                                    |                       | hysteretic |<-- VREF 0.6 V     |
                                    v                       +------------+                   |
 TEST, CK, RST_N -->+-------------------------+ sar[4:0] +-----------------------------------+-+
                    | ar_trim (SystemVerilog) |--------->| ar_divider: rhigh string, cmim      |<-- VOUT
                    | search, test mode only  |--> DONE  | code = TEST ? sar : TRIM, 32 taps   |<-- TRIM[4:0]
                    +-------------------------+          | VOUT discharge while EN = 0         |
                                                         +-------------------------------------+
```

| file | block |
|---|---|
| cells/ar_clkdrv.spice | non-overlapping clock driver, sg13_lv chains behind an sg13_hv header, gating latch, doubled boost supply (cross-coupled sg13_hv doubler) and active-low boost phases on it |
| cells/ar_pump.spice | four-stage Dickson pump, cap_cmim stages, sg13_hv PMOS switches with switched wells, boost caps, keepers, shutdown bleeds to VOUT |
| cells/ar_divider.spice | rhigh divider with compensation caps, 32-code tap mux, code select, test-mode offset segment, unburned-pin keepers, VOUT discharge |
| cells/ar_comp.spice | hysteretic comparator: NMOS input pair in weak inversion, hysteresis from a switched current of bias units (1/20 of the tail), test input, rhigh bias, enable foot |
| cells/ar_lvlshift.spice | cross-coupled sg13_hv level shifter and tapered driver into 2 pF |
| cells/adaptrail.spice | top level: the five blocks and the 100 pF cap_cmim decap |
| layout/ar_pump.py | the pump core's layout (build/gds/ar_pump.gds, `make layout`) |
| layout/rules.py | the project's own check of LU.b and the wide-metal spacing rules on a GDS |
| rtl/ar_trim.sv | successive-approximation trim search |
| benches/trim_rtl_tb.sv, benches/trim_reset_tb.sv | the trim logic's self-checking bench around a model of its loop, and its reset test |
| flow/ar_trim/, scripts/trim_flow.py | the trim logic through the stock OpenROAD flow, timed at slow and fast with a 5 % derate |
| model/ | behavioural model of the rail (switch-resistance-aware Dickson model at the burst point) |
| scripts/model_bench.py, scripts/sweep.py | the model's command bench, and the model against ngspice over frequency and switch width |
| scripts/plots.py, scripts/plots_bench.py, study/plots.toml | the datasheet's plots (`make plots`) and their benches, outside CI |

## Results

The pump core is its extracted netlist (capacitance only) wherever it appears; the other blocks
are schematics with estimated wire loads. "CI run" is the .ci/run of 2026-12-25 04:32 on a clean
clone of commit 4f42bb4, with an empty HOME: signoff/adaptrail.toml and signoff/ar_pump.toml both
ended SIGNOFF PASS (25 of 25 spec items and both faults in adaptrail, DRC, LVS, extraction, 3 of 3
spec items and both faults in ar_pump), in 3268 s. A second .ci/run, on a clean clone of commit
fc19178 (the trim bench with its trimmed_ripple_mv figure) at 06:23, also ended SIGNOFF PASS in
both configurations, in 3161 s, with every sign-off figure equal to the first run's. Stretch rows
gate nothing; the one missed is shutdown_current_stretch.

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 3.014 V | 3.023 V | 3.001 V | CI run |
| vout_trimmed (10 uA, one whole limit cycle) | 2.94 to 3.06 V | 3.006 V (code 15) | 3.012 V (code 15) | 2.985 V (code 15) | CI run |
| vout_trimmed_mismatch (8 samples at typical) | 2.94 to 3.06 V | 2.958 to 3.010 V | | | CI run |
| untrimmed_error (stretch, reported) | | +0.45 % | +0.53 % | -0.01 % | CI run |
| untrimmed_error_spread (stretch, 3 sigma of 8 samples) | | -5.78 % to +4.59 % | | | CI run |
| ripple (10 uA, driver static) | at most 120 mV | 58.2 mV | 56.5 mV | 35.4 mV | CI run |
| supply_current (10 uA) | at most 200 uA | 96.5 uA | | | CI run |
| pump current into 3.0 V (own row, signoff/ar_pump.toml) | at least 35 uA | 56.8 uA | 48.6 uA | 61.9 uA | CI run |
| reverse_current (own row, signoff/ar_pump.toml) | at most 0.1 uA | 0.17 nA | 0.46 nA | 0.41 nA | CI run |
| startup (10 uA, VIN 1.08 V) | at most 10 us | 4.84 us | 5.20 us | 4.88 us | CI run |
| efficiency (20 uA) | at least 18 % | 29.4 % | 37.3 % | 23.4 % | CI run |
| efficiency_stretch (typical) | at least 25 % | 29.4 % | | | CI run |
| shutdown_current (fast, 85 C) | at most 100 nA | | | 67.8 nA | CI run |
| shutdown_current_stretch | at most 20 nA | | | 67.8 nA (missed, gates nothing) | CI run |
| trim_span_low, trim_span_high | -8 %, +8 % | -8.66 %, +9.75 % | -8.61 %, +9.70 % | -8.71 %, +9.82 % | CI run |
| unburned_code (own row) | at most -8 % | -8.66 % | -8.62 % | -8.71 % | CI run |
| ls_delay (into 2 pF) | at most 20 ns | 3.70 ns | 5.59 ns | 3.25 ns | CI run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 117 mV | 95 mV | 117 mV | CI run |
| hv_rating | at most 3.3 V | 3.08 V | 3.14 V | 3.15 V | CI run |
| lv_rating (own row) | at most 1.65 V | 1.47 V | 1.29 V | 1.53 V | CI run |
| cmim_rating | at most 15 V | 3.08 V | 3.07 V | 3.06 V | CI run |
| model_efficiency (model against transistors, 20 uA) | at most 15 % | 6.6 % | 12.1 % | 2.5 % | CI run |
| model: efficiency at 20 uA, model / transistors | | 28.5 / 30.5 % | 32.8 / 37.3 % | 24.4 / 23.8 % | CI run (model bench) |
| model: RPMP, VMAX | | 41.8 kOhm, 5.38 V | 41.2 kOhm, 4.99 V | 46.1 kOhm, 5.86 V | CI run (model bench) |
| model: alpha T, alpha B | | 0.186, 0.011 | 0.184, 0.010 | 0.197, 0.013 | CI run (model bench) |
| model: comparator noise at VOUT, rms (estimate) | | 2.4 mV | 2.2 mV | 2.7 mV | CI run (model bench) |
| trim_logic_bench, trim_logic_reset | 0, 0 | 0 failures, 0 unknown outputs | | | CI run |
| trim_flow_violations, _setup, _hold | 0, at least 0 ns | 0, 29.4 ns, 0.12 ns | | | CI run |
| latchup_tie_distance, wide_metal_spacing (own rows) | 20 um, 0 | 0 um (no N+ outside a well), 0 | | | CI run |

The mismatch samples' trimmed means were 3.010, 2.993, 2.991, 2.958, 2.970, 2.972, 3.006 and
2.974 V at codes 13, 19, 14, 16, 16, 12, 16 and 19, and their untrimmed errors -2.9 % to +1.8 %.
No regulation of the CI run stopped (regulation_retries 0 in all eleven). The trimmed limit cycle
took 0.28 to 0.70 us at the corners and 0.29 to 1.66 us in the samples. The trim bench also
prints the trimmed cycle's peak to peak (trimmed_ripple_mv, no row; added after the CI run and
in `signoff sim signoff/adaptrail.toml trim` of 2026-12-25 05:56 and in the second CI run, whose
other figures matched the first CI run's to the last digit): 49.7, 52.2 and 30.5 mV at typical,
slow and fast, and 25.5, 25.2, 98.6, 95.3, 98.9, 76.9, 25.0 and 139.0 mV over samples 1 to 8. The
ripple row (top_reg, code 16, 35 to 58 mV) is held at the three corners only; over mismatch the
comparator's hysteresis spreads (about 19 mV at its input in sample 8), and one sample in eight
exceeds 120 mV (notes on sample 8's long cycle, review row HY1). The
datasheet's plots and their figures are in doc/plots.md (`make plots`).

The crossings (slow hot, fast cold and fast hot at 1.08 V, passives against transistors) are in
doc/crossings.md: every block's shortest bench met its rows there.

## Running it

The project needs ngspice, Icarus Verilog, KLayout (binary and Python module), Python 3 with numpy,
scipy, matplotlib and pytest, GNU make, OpenROAD, Yosys and the OpenROAD flow scripts under
FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command
installed on the machine. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off;
SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

```
make run     # draws the pump core, then the whole circuit at typical (top_reg bench)
make test    # the tests, then signoff run on every configuration in signoff/
```

`make bench BENCH=pump CORNER=slow_1p08V_m20C` runs one bench at one corner while designing.
`make layout` draws the pump core into build/gds/ar_pump.gds; `make crossings` runs the crossings
study, `make sweep` the model against ngspice (doc/sweep.md) and `make plots` the datasheet's
plots (doc/plots.md, about 15 minutes on 3 cores), all outside CI. `make plots` (825 s) and
`make sweep` (347 s) were run on a clean clone of commit 742870a on 2026-12-25: they gave the
committed PNGs byte for byte and the committed tables but for their run times. `make flow` runs
the trim logic through the stock flow. .ci/run installs what it needs, runs `make test` and prints signoff/pending
and its own run time.

There are two sign-off configurations: signoff/adaptrail.toml (kind models) holds every row of
the specification on the whole circuit, with the pump core extracted, the model, the trim
logic's bench, reset test and flow, the rule script's two rows, the planted layout fault and the
planted logic fault (a trial bit kept on run); signoff/ar_pump.toml (kind analog) holds the drawn
pump core alone, with DRC, LVS, extraction, the pump current and reverse current rows and the two
planted circuit faults (boost phases swapped in ar_clkdrv, which stays schematic, and the second
pump capacitor at a quarter of its area in the cell and the layout, which moves RPMP).

## Bench and CI times

Every whole-circuit transient with the pump running uses a 0.1 ns largest step (notes on the
simulation stops). The trim search, with the pump and its doubler stopped, uses 0.5 ns and a train
of breakpoints at 50 ps over its wake; each trim regulation pauses at the edges of cmp and ends
with its second window's cycle (3.7 to 7.6 us simulated instead of a fixed 8.7 us). The sign-off
simulations use the KLU solver (`[spice] options` of signoff/adaptrail.toml): on the trim deck at
typical it took 398 CPU s for the search against 454 s with Sparse, and 91 s against 109 s for the
first 1.2 us of the regulation, with the same figures; the model bench's .noise decks select Sparse
themselves (kit notes).

The whole-rail benches end as soon as their figures are known. top_reg, eff and the model bench's
rail run pause at the last cmp rise of their window (stop when, guarded resumes) instead of running
on to a fixed 5 us; a window still open at that bound prints no figure. The startup bench ends
once VOUT has stayed within its 2 % band over two whole limit cycles whose means agree within
0.5 %, the second of which gives the final value; a rail that never gets there prints nothing. The
shutdown bench takes a 0.2 ns largest step: its figure is a leakage averaged 7 us after the
shutdown. The pump bench (signoff/ar_pump.toml) ran on Sparse; it now uses KLU. CPU of one run at
typical (`/usr/bin/time`, 3 runs side by side on a shared 8-core machine, 2026-12-25), with the
figures before and after:

| bench | simulated | CPU s before, after | figures before, after |
|---|---|---|---|
| top_reg | 5 us, now 4.11 us | 439, 381 | 3.0143 V, 58.16 mV, 96.52 uA; the same |
| eff | 5 us, now 3.84 us | 458, 343 | 29.392 %; the same |
| model | 2.6 + 5 us, now 2.6 + 3.84 us | 627, 453 | every figure the same |
| startup (VIN 1.08 V) | 10 us, now 7.49 us (8.83 at slow, 6.90 at fast) | 1011, 792 (862 slow, 699 fast) | 4.836 us, the same; slow 5.20, 5.188 us; fast 4.88, 4.883 us (before: CI run) |
| shutdown | 13 us, 0.1 ns step, now 0.2 ns | 1053, 576 | 22.26 nA, 22.36 nA; fast 67.8 nA (CI run), 67.89 nA (592 s) |
| pump (signoff/ar_pump.toml) | 3.5 us | 456, 190 | 56.829 uA, 0.17 nA; the same; slow 48.614 uA, 0.46 nA (184 s) |
| stress | 12 us | 1116 | 3.0819 V, 3.0819 V, 1.4718 V |

A second round (bench runs of 2026-12-25, same machine, 3 runs side by side; before: the first
round's runs, the stress bench's rerun at each corner). The stress bench ends 0.5 us after its
second wake: its table of each device's largest voltage now gives the time of it, and at every
corner every figure's maximum lies before 8.01 us and every device's above 1.38 V before 10.3 us,
so the cut span holds none. The startup bench wakes at 0.3 us instead of 1 us. The pump bench
averages its reverse current from 2.5 to 3 us instead of 3 to 3.5 us, where the last burst's tail
still adds to it; its pump current's window is unchanged.

| bench | corner | simulated | CPU s before, after | figures before, after |
|---|---|---|---|---|
| stress | fast | 12 us, now 10.5 us | 1082, 866 | 3.1505, 3.0584, 1.5334 V; the same, and every device's maximum |
| stress | typical, slow | 12 us, now 10.5 us | 1125, 1201 (not rerun) | 3.0819, 3.0819, 1.4718 V; 3.1434, 3.0696, 1.2872 V; maxima before 7.4 us |
| startup (VIN 1.08 V) | typical | 7.49 us, now 6.91 us | 792, 656 | 4.836, 4.840 us |
| startup | slow | 8.83 us, now 7.95 us | 862, 748 | 5.188, 5.239 us |
| startup | fast | 6.90 us, now 6.17 us | 699, 562 | 4.883, 4.884 us |
| pump | typical | 3.5 us, now 3 us | 190, 131 | 56.829 uA, 0.17 nA; 56.829 uA, 0.74 nA |
| pump | slow | 3.5 us, now 3 us | 184, 145 | 48.614 uA, 0.46 nA; 48.614 uA, 4.8 nA |

With the planted pump faults on the 3 us deck the pump current is 0.037 uA (boost phases swapped,
fast), 35.55 uA (fast) and 27.12 uA (slow) with the second capacitor at a quarter: the row fails.

Tried and dropped: a head start closer to the limit cycle (notes on the higher head start), a
0.5 ns step with trains of breakpoints over the spans that switch (notes on the train's cost), and
the stress sequence moved 0.7 us earlier (notes on the stress bench's earlier wake).

Wall time of each run in the CI run (8 cores, both configurations side by side, so runs share the
machine; from each run folder's first to last file):

| bench | simulated | wall | bench | simulated | wall |
|---|---|---|---|---|---|
| trim (search, regulation) | 10.2 us + 3.7 to 7.6 us | 819 to 1204 s a run, eleven runs | stress | 12 us | 908 to 1037 s |
| top_reg | 5 us | 484 to 552 s | startup | 10 us | 782 to 894 s |
| eff | 5 us | 374 to 414 s | shutdown | 13 us | 864 s |
| model | 2.6 + 5 us | 503 to 548 s | divider, lvlshift | | 129 to 147 s |
| comp, unburned, rules, trim_rtl, trim_reset | | 0 to 20 s | trim_flow | | 86 s |

The CI run took 3268 s (54 minutes), the second 3161 s: signoff/ar_pump.toml passed in about 26
minutes beside signoff/adaptrail.toml, whose spec check took 3241 s. The sign-off starts the benches in the
order of the specification's rows, so the stress bench (row hv_rating) started 36 minutes in and
ended the run. CI stays within its 60 minutes; its 30-minute aim is not met.

## Open items

signoff/pending lists every row that is not met (none in the CI run) and the figures that stay
listed: the switch gate drive, which meets the pump current row but not the plan's VSG figure
(notes/pump-gate-drive.md), and the trim's top-code window, a listed miss of the logic's bench.
Also open, with no row of the specification behind them: the comparator's hysteresis spreads with
mismatch (review row HY1), the shutdown current stretch (67.8 nA against 20 nA, notes on the
shutdown leak), and CI's 30-minute aim. doc/design_review.rst follows every review finding with
the bench, row or test that covers it; notes/ keeps each design failure with its cause and fix.
