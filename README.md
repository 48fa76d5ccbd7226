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
| cells/ar_comp.spice | hysteretic comparator: NMOS input pair in weak inversion, hysteresis from a current of bias units (1/35 of the tail) that always flows and is steered between the two loads, test input, rhigh bias, enable foot |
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
are schematics with estimated wire loads. "CI run" is the .ci/run of 2026-12-25 21:24 on a clean
clone of commit 4e43e2c, with an empty HOME: signoff/adaptrail.toml and signoff/ar_pump.toml both
ended SIGNOFF PASS (32 of 32 spec items and both faults in adaptrail; DRC, LVS, extraction, 3 of 3
spec items and both faults in ar_pump), in 2454 s of wall time and 18,490 CPU s. Every figure
equalled that of the CI run of 14:04 (2259 s, 15,436 CPU s), since no circuit changed: that run's
figures stand in the table below. The commits after it change documents only. Stretch rows gate
nothing; the one missed is shutdown_current_stretch.

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 2.985 V | 3.009 V | 2.968 V | CI run |
| vout_trimmed (10 uA, one whole limit cycle) | 2.94 to 3.06 V | 2.996 V (code 17) | 3.013 V (code 17) | 2.977 V (code 17) | CI run |
| vout_trimmed_mismatch (8 samples at typical) | 2.94 to 3.06 V | 2.991 to 3.008 V | | | CI run |
| untrimmed_error (stretch, reported) | | -0.70 % | +0.05 % | -1.56 % | CI run |
| untrimmed_error_spread (stretch, 3 sigma of 8 samples) | | 4.33 % | | | CI run |
| ripple (10 uA, driver static) | at most 120 mV | 49.7 mV | 54.4 mV | 57.1 mV | CI run |
| ripple_mismatch (own row, trimmed cycle, 8 samples) | at most 120 mV | 3.6 to 46.5 mV (3.6 mV in sample 1 is no limit cycle, see below) | | | CI run |
| supply_current (10 uA) | at most 200 uA | 100.7 uA | | | CI run |
| pump current into 3.0 V (own row, signoff/ar_pump.toml) | at least 35 uA | 56.8 uA | 48.6 uA | 61.9 uA | CI run |
| reverse_current (own row, signoff/ar_pump.toml) | at most 0.1 uA | 0.74 nA | 4.8 nA | 0.04 nA | CI run |
| startup (10 uA, VIN 1.08 V) | at most 10 us | 4.80 us | 5.19 us | 4.79 us | CI run |
| efficiency (20 uA) | at least 18 % | 28.4 % | 37.9 % | 21.8 % | CI run |
| efficiency_stretch (typical) | at least 25 % | 28.4 % | | | CI run |
| shutdown_current (fast, 85 C) | at most 100 nA | | | 68.1 nA | CI run |
| shutdown_current_stretch | at most 20 nA | | | 68.1 nA (missed, gates nothing) | CI run |
| trim_span_low, trim_span_high | -8 %, +8 % | -8.65 %, +9.75 % | -8.62 %, +9.70 % | -8.71 %, +9.82 % | CI run |
| unburned_code (own row) | at most -8 % | -8.65 % | -8.62 % | -8.71 % | CI run |
| ls_delay (into 2 pF) | at most 20 ns | 3.70 ns | 5.59 ns | 3.25 ns | CI run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 150 mV | 163 mV | 97 mV | CI run |
| comp_hysteresis_low, _high (own rows, at VOUT, codes 0, 16, 31) | 10 to 25 mV | 14.4 to 17.2 mV | 11.9 to 14.2 mV | 17.8 to 21.3 mV | CI run |
| comp_hysteresis_low_mismatch, _high_mismatch (own rows, 8 samples) | 10 to 25 mV | 12.8 to 19.5 mV | | | CI run |
| comp_delay (own row, 2 mV beyond a threshold) | at most 30 ns | 15.5 ns | 24.5 ns | 12.0 ns | CI run |
| comp_test_memory (own row, test-mode thresholds apart) | at most 1 mV | 0.003 mV | 0.003 mV | 0.000 mV | CI run |
| hv_rating | at most 3.3 V | 3.06 V | 3.14 V | 3.15 V | CI run |
| lv_rating (own row) | at most 1.65 V | 1.47 V | 1.32 V | 1.53 V | CI run |
| cmim_rating | at most 15 V | 3.06 V | 3.07 V | 3.03 V | CI run |
| model_efficiency (model against transistors, 20 uA) | at most 15 % | 2.5 % | 14.1 % | 7.1 % | CI run |
| model: efficiency at 20 uA, model / transistors | | 28.3 / 29.0 % | 32.6 / 37.9 % | 24.0 / 22.4 % | CI run (model bench) |
| model: RPMP, VMAX | | 41.8 kOhm, 5.38 V | 41.2 kOhm, 4.99 V | 46.1 kOhm, 5.86 V | CI run (model bench) |
| model: alpha T, alpha B | | 0.186, 0.011 | 0.184, 0.010 | 0.197, 0.013 | CI run (model bench) |
| model: comparator noise at VOUT, rms (estimate) | | 1.25 mV | 1.24 mV | 1.25 mV | CI run (model bench) |
| trim_logic_bench, trim_logic_reset | 0, 0 | 0 failures (top_code_misses 0), 0 unknown outputs | | | CI run |
| trim_flow_violations, _setup, _hold | 0, at least 0 ns | 0, 29.4 ns, 0.12 ns | | | CI run |
| latchup_tie_distance, wide_metal_spacing (own rows) | 20 um, 0 | 0 um (no N+ outside a well), 0 | | | CI run |

The trimmed means lie -0.12 %, +0.42 % and -0.77 % from 3.00 V at typical, slow and fast (2.996,
3.013 and 2.977 V), and +0.11, -0.28, -0.13, -0.12, -0.29, -0.29, +0.27 and -0.12 % over mismatch
samples 1 to 8 (3.003, 2.992, 2.996, 2.997, 2.991, 2.991, 3.008 and 2.996 V at codes 22, 13, 21,
19, 14, 19, 17 and 21), all within +-1 %. Their untrimmed errors at code 16 were -3.8 % to +1.2 %.
The search runs at 27 C and 1.20 V, so the corners' trimmed means also carry the threshold's drift
with temperature and supply. Each deck of the trim bench is first run for 1 ns; in eight of the
eleven runs one or two of its three decks showed trouble finding their operating point and woke
from VIN = 0 instead (the bench's wakes figure; notes on the trim bench's CPU). One regulation
(sample 4) stopped and ran again at 0.07 ns.

The trimmed cycle's peak to peak was 46.2, 38.4 and 30.8 mV at typical, slow and fast, and 24.9
to 46.5 mV over samples 2 to 8 (cycles of 0.21 to 0.49 us). In sample 1 the window closed 32 ns
after it opened, with 3.6 mV peak to peak: cmp fell 18 ns into a burst, while the tap had fallen
by 0.1 to 0.3 mV (the hysteresis is 3 mV at the input), and rose again 15 ns later. That is a
chatter of the comparator at the start of a burst, not a limit cycle, so ripple_mismatch's figure
for sample 1 says nothing of its ripple. The chatter is open (signoff/pending comp_burst_chatter;
review row HY2; notes on the chatter at a burst's start). The datasheet's plots and their figures
are in doc/plots.md: `make plots` ran again on a clean clone after the CI run (14:58 to 15:13, 921 s
for its longest step), with the new comparator.

The crossings (slow hot, fast cold and fast hot at 1.08 V, passives against transistors) are in
doc/crossings.md: every block's shortest bench met its rows there, and the comparator's and the
divider's benches ran again at every crossing with the new comparator.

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

CI's budget is its CPU: at most 14,400 CPU s in all, so that a 2-core machine finishes inside CI's
120 minutes, and at most 30 minutes of wall time on 8 cores. .ci/run prints both: the CI run took
2454 s (40.9 minutes) and 18,490 CPU s (user and system of every process it started), so both
are missed, by 28 % and 36 %. The same benches took 2259 s and 15,436 CPU s in the CI run of 14:04
and 15,483 CPU s in a review run: the stress and start-up runs now start first (RV10), beside the
pump bench's nine and the trim bench's side-by-side decks, 16 processes on 8 cores, and in this
run their folders' first to last file took 1343 to 1508 s and 1055 to 1206 s, against 777 to 886 s
and 514 to 653 s, so the CPU figure carries contention for the cores as well as work. The sign-off as landed before spent about 27,400 CPU s (notes on CI's
CPU budget, with the three rounds of cuts and what was dropped).

Every whole-rail transient with the pump running uses a 0.1 ns largest step (notes on the
simulation stops), so its CPU follows its simulated time, about 100 CPU s per microsecond. The
benches therefore end as soon as their figures are known: top_reg, eff and the model bench's rail
run pause at the last cmp rise of their window (stop when, guarded resumes); the startup bench
ends once VOUT has stayed in its 2 % band over two whole limit cycles whose means agree within
0.5 %; the stress bench ends 0.5 us after its second wake, since every figure's maximum lies
before that. The trim bench starts each deck from its operating point, runs the search at a 2 ns
largest step (the pump is stopped in test mode) and the two regulations side by side (notes on the
trim bench's CPU). The shutdown bench takes a 0.2 ns step, since its figure is a leakage averaged
7 us after the shutdown. The sign-off simulations use KLU; the trim regulations and the model
bench's .noise decks select Sparse.

CPU of one run (`/usr/bin/time` on bench runs of 2026-12-25 at one corner, several runs side by
side on the 8-core machine), the runs that CI makes of each, and the wall time of each run in the
CI run (both configurations side by side, up to 16 runs on 8 cores; from each run folder's first
to last file):

| bench | runs in CI | simulated | CPU s a run | wall in the CI run |
|---|---|---|---|---|
| trim (search, two regulations side by side) | 11 | 10.2 us + 2 x 0.9 to 1.6 us; 10.6 us + 2 x 2.1 to 2.7 us where a deck wakes | 347 (typical, no deck woken), 421 (fast, one woken), 567 to 790 (woken searches) | 294 to 702 s |
| stress | 3 | 10.5 us | 745 (fast) | 777 to 886 s |
| startup | 3 | 6.2 to 8.0 us | 656, 748, 562 (typical, slow, fast) | 514 to 653 s |
| top_reg | 3 | 4.1 us | 381 (typical, earlier comparator) | 563 to 629 s |
| model | 3 | 2.6 us + 3.8 us, .noise and sweeps | 482 (typical), 418 (fast) | 405 to 448 s |
| eff | 3 | 3.8 us | 343 (typical, earlier comparator) | 258 to 303 s |
| shutdown | 1 | 13 us at 0.2 ns | 592 (fast, earlier comparator) | 437 s |
| pump (signoff/ar_pump.toml) | 9 (3 corners, 2 faults at each) | 3 us | 131, 145 (typical, slow) | |
| comp (two decks a corner: its VIN and 1.08 V) | 3 + 8 samples | | 95 to 100 a corner, about 45 a sample | 38 to 86 s a deck |
| comp_edge (outside CI until its rows land) | 0 | 2.2 + 9 to 13 us of the comparator and divider | 25 to 63 | |
| divider, lvlshift | 3 each | | 76 (divider, typical) | 79 to 144 s |
| unburned, rules, trim_rtl, trim_reset, trim_flow | | | | 0 to 72 s |

signoff/ar_pump.toml passed in about 11 minutes beside signoff/adaptrail.toml, whose spec check
took 2208 s. The sign-off starts the runs in the order of the specification's rows, so the stress
bench (row hv_rating) starts late and ends the run.

## Open items

signoff/pending lists every row that is not met (none in the CI run) and the figures that stay
listed:
- ci_cpu: CI took 18,490 CPU s against 14,400 and 40.9 minutes against 30 in the CI run (15,436
  CPU s and 37.7 minutes for the same benches at 14:04; notes on CI's CPU budget). A 0.2 ns step
  for top_reg, startup, stress and trim held their figures, but was measured on the comparator
  that did not land (notes on the whole-rail benches at 0.2 ns).
- comp_burst_chatter: the comparator decides twice at some crossings (review RV9). The benches
  added for it show it on the landed comparator: cmp's shortest low time (cmp_min_gap_ns, printed
  by top_reg, eff and the trim bench's regulations, no row yet) was 9.1 ns in top_reg and 11.4 ns
  in eff at fast and 22.6 ns in eff at typical (bench runs), and 10.8 ns at fast and 14.7 ns in
  sample 1 in the trim bench (CI run), against at least 144 ns for whole cycles, and
  comp_edge (`make bench BENCH=comp_edge`, no row yet) counted 3 edges at the fall at the rail's
  rate at fast, nominal and in 7 of 8 samples (bench runs of 2026-12-25). A comparator with its
  hysteresis current steered between its loads decided once at every crossing but stopped the
  eff and model benches, so it is not in cells/ (notes on the chatter at a burst's start and on
  the steered comparator's stops). Its rows come with it. Every row of the specification holds.
- pump_gate_drive: the switch gate drive meets the pump current row but not the plan's VSG figure
  (notes/pump-gate-drive.md).

Also open, with no row of the specification behind them: the shutdown current stretch (68.1 nA
against 20 nA, notes on the shutdown leak). doc/design_review.rst follows every review finding with the bench, row or test
that covers it; notes/ keeps each design failure with its cause and fix.
