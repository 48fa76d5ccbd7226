# adaptrail

adaptrail is a regulated 3.0 V gate-drive rail for a wearable biopotential chip in IHP SG13G2. It is
pumped from the 1.2 V core supply (VIN 1.08 to 1.32 V), trimmed in production, and powers the level
shifter that drives an electrode-switch gate. A four-stage Dickson pump with gate-boosted sg13_hv
PMOS transfer switches runs in bursts of whole 20 MHz clock cycles, gated by a hysteretic
comparator that compares a trimmed rhigh divider with the 0.6 V reference. Its hysteresis is a
current of bias units, 1/35 of its tail current, that always flows and is steered between the two
loads, so it is set by a ratio of matched devices and the absolute temperature. The same comparator serves the production trim: in test mode it keeps no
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
are schematics with estimated wire loads. "CI run" is the .ci/run of 2026-12-26 00:53 on a clean clone of
commit 3f2dc2a, with an empty HOME: signoff/adaptrail.toml and signoff/ar_pump.toml both ended
SIGNOFF PASS (38 of 38 spec items and both faults in adaptrail; DRC, LVS, extraction, 3 of 3 spec
items and both faults in ar_pump), in 3042 s of wall time and 23,705 CPU s. It carries the
comparator whose hysteresis current is steered (notes on the chatter at a burst's start). The run
before it, of 2026-12-25 23:46 on commit 7b43851, ended SIGNOFF FAIL: top_reg at typical and the
stress bench at fast stopped at a 0.2 ns step, and the divider bench's operating points failed
at typical and slow; those benches changed (notes on the whole-rail benches at 0.2 ns and on the
model bench's comparator operating points), and every other figure of the two runs is the same.
Stretch rows gate nothing; the one missed is shutdown_current_stretch.

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 2.976 V | 3.008 V | 2.953 V | CI run |
| vout_trimmed (10 uA, one whole limit cycle) | 2.94 to 3.06 V | 2.998 V (code 17) | 3.033 V (code 17) | 2.990 V (code 18) | CI run |
| vout_trimmed_mismatch (8 samples at typical) | 2.94 to 3.06 V | 2.997 to 3.021 V | | | CI run |
| untrimmed_error (stretch, reported) | | -0.66 % | +0.60 % | -1.47 % | CI run |
| untrimmed_error_spread (stretch, 3 sigma of 8 samples) | | 6.55 % (mean -0.74 %) | | | CI run |
| ripple (10 uA, driver static) | at most 120 mV | 52.6 mV | 57.2 mV | 36.0 mV | CI run |
| ripple_mismatch (own row, trimmed cycle, 8 samples) | at most 120 mV | 25.5 to 50.0 mV | | | CI run |
| supply_current (10 uA) | at most 200 uA | 99.8 uA | | | CI run |
| pump current into 3.0 V (own row, signoff/ar_pump.toml) | at least 35 uA | 56.8 uA | 48.6 uA | 61.9 uA | CI run |
| reverse_current (own row, signoff/ar_pump.toml) | at most 0.1 uA | 0.74 nA | 4.8 nA | 0.04 nA | CI run |
| startup (10 uA, VIN 1.08 V) | at most 10 us | 4.78 us | 5.19 us | 4.74 us | CI run |
| efficiency (20 uA) | at least 18 % | 28.6 % | 37.6 % | 22.2 % | CI run |
| efficiency_stretch (typical) | at least 25 % | 28.6 % | | | CI run |
| shutdown_current (fast, 85 C) | at most 100 nA | | | 68.2 nA | CI run |
| shutdown_current_stretch | at most 20 nA | | | 68.2 nA (missed, gates nothing) | CI run |
| trim_span_low, trim_span_high | -8 %, +8 % | -8.65 %, +9.75 % | -8.62 %, +9.70 % | -8.71 %, +9.82 % | CI run |
| unburned_code (own row) | at most -8 % | -8.67 % | -8.62 % | -8.71 % | CI run |
| ls_delay (into 2 pF) | at most 20 ns | 3.70 ns | 5.59 ns | 3.25 ns | CI run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 152 mV | 164 mV | 100 mV | CI run |
| comp_hysteresis_low, _high (own rows, at VOUT, codes 0, 16, 31) | 10 to 25 mV | 14.2 to 17.0 mV | 11.0 to 13.2 mV | 17.6 to 21.2 mV | CI run |
| comp_hysteresis_low_mismatch, _high_mismatch (own rows, 8 samples) | 10 to 25 mV | 13.9 to 17.8 mV | | | CI run |
| comp_delay (own row, 2 mV beyond a threshold) | at most 30 ns | 17.5 ns | 25.7 ns | 16.5 ns | CI run |
| comp_test_memory (own row, test-mode thresholds apart) | at most 1 mV | 0.003 mV | 0.005 mV | 0.002 mV | CI run |
| comp_single_edge (own row, out's edges in 500 ns after a crossing's first) | exactly 1 | 1 | 1 | 1 | CI run |
| comp_single_edge_mismatch (own row, 8 samples at each corner) | exactly 1 | 1 in every sample | 1 in every sample | 1 in every sample | CI run |
| cmp_min_gap (own row, cmp's shortest low time, top_reg) | at least 50 ns | 206.0 ns | 464.4 ns | 191.4 ns | CI run |
| cmp_min_gap_eff (own row, efficiency bench) | at least 50 ns | 147.1 ns | 259.4 ns | 159.5 ns | CI run |
| cmp_min_gap_trim (own row, the trim bench's two regulations) | at least 50 ns | 234.5 ns | 580.8 ns | 208.3 ns | CI run |
| cmp_min_gap_mismatch (own row, 8 samples) | at least 50 ns | 229.9 to 523.2 ns | | | CI run |
| hv_rating | at most 3.3 V | 3.07 V | 3.14 V | 3.15 V | CI run |
| lv_rating (own row) | at most 1.65 V | 1.47 V | 1.37 V | 1.54 V | CI run |
| cmim_rating | at most 15 V | 3.04 V | 3.07 V | 3.03 V | CI run |
| model_efficiency (model against transistors, 20 uA) | at most 15 % | 4.4 % | 13.7 % | 5.7 % | CI run |
| model: efficiency at 20 uA, model / transistors | | 28.3 / 29.6 % | 32.6 / 37.7 % | 24.0 / 22.7 % | CI run (model bench) |
| model: RPMP, VMAX | | 41.8 kOhm, 5.38 V | 41.2 kOhm, 4.99 V | 46.1 kOhm, 5.86 V | CI run (model bench) |
| model: alpha T, alpha B | | 0.186, 0.011 | 0.184, 0.010 | 0.197, 0.013 | CI run (model bench) |
| model: comparator noise at VOUT, rms (estimate) | | 1.27 mV | 1.25 mV | 1.27 mV | CI run (model bench) |
| trim_logic_bench, trim_logic_reset | 0, 0 | 0 failures (top_code_misses 0), 0 unknown outputs | | | CI run |
| trim_flow_violations, _setup, _hold | 0, at least 0 ns | 0, 29.4 ns, 0.12 ns | | | CI run |
| latchup_tie_distance, wide_metal_spacing (own rows) | 20 um, 0 | 0 um (no N+ outside a well), 0 | | | CI run |

The trimmed means lie -0.05 %, +1.11 % and -0.35 % from 3.00 V at typical, slow and fast (2.998,
3.033 and 2.990 V), and +0.28, +0.29, +0.58, +0.53, +0.39, +0.70, -0.11 and +0.37 % over mismatch
samples 1 to 8 (3.008, 3.009, 3.018, 3.016, 3.012, 3.021, 2.997 and 3.011 V at codes 22, 18, 16,
16, 15, 15, 16 and 24). The slow corner lies outside the +-1 % that the centred trim aims for
(signoff/pending trim_centre_slow; +0.42 % with the comparator before): its trimmed cycle is
50.9 mV peak to peak against 38.4 mV before, so its mean sits higher above the lower threshold.
Their untrimmed errors at code 16 were -4.6 % to +1.3 %. The search runs at 27 C and 1.20 V, so
the corners' trimmed means also carry the threshold's drift with temperature and supply. Each
deck of the trim bench is first run for 1 ns, and a deck whose operating point shows trouble
wakes from VIN = 0 instead. Its two regulation decks start in the comparator's stop state with
test low, and woke in ten of the eleven runs (the bench's wakes figure: 2 in eight runs, 3 in
samples 1 and 5, where the search deck woke too, 0 in sample 7; notes on the model bench's
comparator operating points). Regulations that stopped at the 0.2 ns step ran again at a shorter
one in samples 1 (twice), 2 and 6 (notes on the whole-rail benches at 0.2 ns).

The trimmed cycle's peak to peak was 25.7, 50.9 and 30.7 mV at typical, slow and fast, and 25.5
to 50.0 mV over the eight samples (cmp's shortest gap 208 to 581 ns): a whole limit cycle in
every sample, where sample 1 chattered with the comparator before. The datasheet's plots and their
figures are in doc/plots.md: `make plots` ran again on a clean clone of commit e6c13e9 (2026-12-26
01:57 to 02:17, 1215 s for its longest step), with the steered comparator.

The crossings (slow hot, fast cold and fast hot at 1.08 V, passives against transistors) are in
doc/crossings.md: every block's shortest bench met its rows there, and the whole study ran again
with the steered comparator.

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
plots (doc/plots.md, about 20 minutes on 3 cores), all outside CI. `make plots` (825 s) and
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
3042 s (50.7 minutes) and 23,705 CPU s (user and system of every process it started), so both are
missed, by 69 % and 65 %. The CI run of 2026-12-25 21:24, with the comparator before, took 2454 s
and 18,490 CPU s. What the steered comparator added: comp_edge's 27 runs (about 60 s each in CI),
the comparator bench's ramps at a 2 ns step (about 110 s a deck against 38 to 86 s), and trim
regulation decks that wake from VIN = 0 in ten of the eleven runs (one run took 1334 s, with two
retried regulations); startup, eff and the trim regulations took a 0.2 ns step to pay for part of
it. The sign-off as landed before the first cuts spent about 27,400 CPU s (notes on CI's CPU
budget, with the rounds of cuts and what was dropped).

Every whole-rail transient with the pump running uses a 0.1 or 0.2 ns largest step (notes on the
simulation stops, and on the whole-rail benches at 0.2 ns), so its CPU follows its simulated time.
The benches therefore end as soon as their figures are known: top_reg, eff and the model bench's
rail run pause at the last cmp rise of their window (stop when, guarded resumes); the startup
bench ends once VOUT has stayed in its 2 % band over two whole limit cycles whose means agree
within 0.5 %; the stress bench ends 0.5 us after its second wake, since every figure's maximum lies
before that. The trim bench starts each deck from its operating point, runs the search at a 2 ns
largest step (the pump is stopped in test mode) and the two regulations side by side, at 0.2 ns
with retries at 0.1 and 0.07 ns (notes on the trim bench's CPU). The shutdown bench takes a 0.2 ns
step, since its figure is a leakage averaged 7 us after the shutdown. The sign-off simulations use
KLU; the trim regulations and the model bench's .noise decks select Sparse.

Each bench's runs in CI, the largest step, the CPU of one run where it was measured
(`/usr/bin/time` on bench runs at one corner, other runs beside them on the 8-core machine), and the
wall time of each run in the CI run (both configurations side by side, up to 16 processes on 8
cores, from each run folder's first to last file, so it carries contention):

| bench | runs in CI | step | CPU s a run | wall in the CI run |
|---|---|---|---|---|
| trim (search, two regulations side by side) | 11 | 2 ns search, 0.2 ns regulations | 347 to 790 (2026-12-25, 0.1 ns, comparator before; not measured again) | 269 to 1334 s |
| stress | 3 | 0.1 ns | 745 (fast, comparator before) | 1454 to 1585 s |
| startup | 3 | 0.2 ns | not measured at 0.2 ns (562 to 748 at 0.1 ns before) | 805 to 984 s |
| top_reg | 3 | 0.1 ns | 381 (typical, comparator before) | 418 to 484 s |
| model | 3 | 0.1 ns | 418 to 482 (comparator before) | 688 to 805 s |
| eff | 3 | 0.2 ns | not measured at 0.2 ns (343 at 0.1 ns before) | 233 to 291 s |
| shutdown | 1 | 0.2 ns | 592 (fast, comparator before) | 804 s |
| pump (signoff/ar_pump.toml) | 9 (3 corners, 2 faults at each) | 0.1 ns | 131, 145 (typical, slow) | |
| comp (two decks a corner: its VIN and 1.08 V) | 6 + 8 samples | 2 ns on the ramps | 215 for the two decks at typical (2026-12-26) | 99 to 120 s a deck |
| comp_edge | 3 + 24 samples (8 at each corner) | 1 to 2 ns | 79 at typical (2026-12-26) | 55 to 69 s |
| divider, lvlshift | 3 each | | 76 (divider, typical, comparator before) | 81 to 162 s |
| unburned, rules, trim_rtl, trim_reset, trim_flow | | | | 0 to 95 s |

## Open items

signoff/pending lists every row that is not met (none in the CI run) and the figures that stay
listed:
- ci_cpu: CI took 23,705 CPU s against 14,400 and 50.7 minutes against 30 in the CI run (see
  Bench and CI times). The steered comparator's benches cost more than the old one's: the
  comparator bench ramps at a 2 ns step and comp_edge's 27 runs are new, and the trim bench's
  regulation decks now wake from VIN = 0 in ten of eleven runs. startup, eff and the trim
  regulations take a 0.2 ns step; top_reg and stress stopped at it in CI and stay at 0.1 ns
  (notes on the whole-rail benches at 0.2 ns).
- trim_centre_slow: the trimmed mean at slow lies +1.11 % from 3.00 V, outside the +-1 % that the
  centred trim aims for (the vout_trimmed row is met); see Results.
- pump_gate_drive: the switch gate drive meets the pump current row but not the plan's VSG figure
  (notes/pump-gate-drive.md).

Also open, with no row of the specification behind them: the shutdown current stretch (68.2 nA
against 20 nA, notes on the shutdown leak). doc/design_review.rst follows every review finding
with the bench, row or test that covers it; notes/ keeps each design failure with its cause and
fix.
