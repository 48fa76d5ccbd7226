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
| cells/ar_clkdrv.spice | non-overlapping clock driver, sg13_lv chains behind an sg13_hv header, gating latch, doubled boost supply (cross-coupled sg13_hv doubler) and active-low boost phases on it, whose latches are held at rest in shutdown |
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
are schematics with estimated wire loads. "CI run" is the .ci/run of 2026-12-27 04:13 on a clean
clone of commit d6731a2, with an empty HOME: signoff/adaptrail.toml and signoff/ar_pump.toml both
ended SIGNOFF PASS (39 of 39 spec items and both faults in adaptrail; DRC, LVS, extraction, 3 of 3
spec items and both faults in ar_pump), in 3047 s of wall time and 23,364 CPU s. Against the
run before it (2026-12-26 14:12, commit 2ed68ac, SIGNOFF PASS) the boost latches of the clock
driver hold their rest state in shutdown (own row shutdown_current_sleep), the efficiency bench
and the model bench's rail run start from their operating point and measure after 2 us, and the
stress bench runs a deck that stops once more at a 0.07 ns step. The whole-rail windows' figures
moved a little with their limit cycles, and the two new devices in ar_clkdrv shift the mismatch
draws of every device after them, so the trim bench's eight samples are other draws than before.
Stretch rows gate nothing; the one missed is shutdown_current_stretch.

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 2.978 V | 3.005 V | 2.953 V | CI run |
| vout_trimmed (10 uA, two whole limit cycles) | 2.94 to 3.06 V | 2.994 V (code 17) | 3.016 V (code 17) | 2.989 V (code 18) | CI run |
| vout_trimmed_mismatch (8 samples at typical) | 2.94 to 3.06 V | 2.988 to 3.010 V | | | CI run |
| untrimmed_error (stretch, reported) | | -0.81 % | -0.04 % | -1.54 % | CI run |
| untrimmed_error_spread (stretch, 3 sigma of 8 samples) | | 3.86 % (mean -0.90 %) | | | CI run |
| ripple (10 uA, driver static) | at most 120 mV | 55.0 mV | 54.3 mV | 36.0 mV | CI run |
| ripple_mismatch (own row, trimmed window, 8 samples) | at most 120 mV | 29.4 to 50.0 mV | | | CI run |
| supply_current (10 uA) | at most 200 uA | 100.0 uA | | | CI run |
| pump current into 3.0 V (own row, signoff/ar_pump.toml) | at least 35 uA | 56.8 uA | 48.6 uA | 61.9 uA | CI run |
| reverse_current (own row, signoff/ar_pump.toml) | at most 0.1 uA | 0.74 nA | 4.8 nA | 0.04 nA | CI run |
| startup (10 uA, VIN 1.08 V, first entry into the 2 % band) | at most 10 us | 4.78 us | 5.19 us | 4.74 us | CI run |
| efficiency (20 uA, settled limit cycle) | at least 18 % | 26.9 % | 30.7 % | 22.1 % | CI run |
| efficiency_stretch (typical) | at least 25 % | 26.9 % | | | CI run |
| shutdown_current (fast, 85 C, 7 to 9 us after en falls) | at most 100 nA | | | 68.1 nA | CI run |
| shutdown_current_stretch | at most 20 nA | | | 68.1 nA (missed, gates nothing) | CI run |
| shutdown_current_sleep (own row, 30 to 40 ms of sleep, pins static) | at most 100 nA | | | 6.44 nA | CI run |
| trim_span_low, trim_span_high | -8 %, +8 % | -8.65 %, +9.75 % | -8.62 %, +9.70 % | -8.71 %, +9.82 % | CI run |
| unburned_code (own row) | at most -8 % | -8.67 % | -8.62 % | -8.71 % | CI run |
| ls_delay (into 2 pF) | at most 20 ns | 3.70 ns | 5.21 ns | 3.30 ns | CI run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 152 mV | 164 mV | 100 mV | CI run |
| comp_hysteresis_low, _high (own rows, at VOUT, codes 0, 16, 31) | 10 to 25 mV | 14.2 to 17.0 mV | 11.0 to 13.2 mV | 17.6 to 21.2 mV | CI run |
| comp_hysteresis_low_mismatch, _high_mismatch (own rows, 8 samples) | 10 to 25 mV | 13.9 to 17.8 mV | | | CI run |
| comp_delay (own row, 2 mV beyond a threshold) | at most 30 ns | 17.5 ns | 25.7 ns | 16.5 ns | CI run |
| comp_test_memory (own row, test-mode thresholds apart) | at most 1 mV | 0.003 mV | 0.005 mV | 0.002 mV | CI run |
| comp_single_edge (own row, out's edges in 500 ns after a crossing's first) | exactly 1 | 1 | 1 | 1 | CI run |
| comp_single_edge_mismatch (own row, 8 samples at each corner) | exactly 1 | 1 in every sample | 1 in every sample | 1 in every sample | CI run |
| cmp_min_gap (own row, cmp's shortest low time, top_reg) | at least 50 ns | 232.2 ns | 539.0 ns | 190.6 ns | CI run |
| cmp_min_gap_eff (own row, efficiency bench) | at least 50 ns | 151.6 ns | 228.2 ns | 101.0 ns | CI run |
| cmp_min_gap_trim (own row, the trim bench's two regulations) | at least 50 ns | 216.1 ns | 549.5 ns | 196.9 ns | CI run |
| cmp_min_gap_mismatch (own row, 8 samples) | at least 50 ns | 203.3 to 452.6 ns | | | CI run |
| hv_rating | at most 3.3 V | 3.08 V | 3.15 V | 3.15 V | CI run |
| lv_rating (own row) | at most 1.65 V | 1.47 V | 1.29 V | 1.52 V | CI run |
| cmim_rating | at most 15 V | 3.04 V | 3.07 V | 3.03 V | CI run |
| model_efficiency (model against transistors, 20 uA) | at most 15 % | 5.1 % | 5.9 % | 8.4 % | CI run |
| model: efficiency at 20 uA, model / transistors | | 28.3 / 26.9 % | 32.6 / 30.7 % | 24.0 / 22.1 % | CI run (model bench) |
| model: RPMP, VMAX | | 41.8 kOhm, 5.38 V | 41.1 kOhm, 4.99 V | 46.2 kOhm, 5.86 V | CI run (model bench) |
| model: alpha T, alpha B | | 0.189, 0.011 | 0.173, 0.010 | 0.196, 0.013 | CI run (model bench) |
| model: comparator noise at VOUT, rms (estimate) | | 1.27 mV | 1.25 mV | 1.27 mV | CI run (model bench) |
| trim_logic_bench, trim_logic_reset | 0, 0 | 0 failures (top_code_misses 0), 0 unknown outputs | | | CI run |
| trim_flow_violations, _setup, _hold | 0, at least 0 ns | 0, 29.4 ns, 0.12 ns | | | CI run |
| latchup_tie_distance, wide_metal_spacing (own rows) | 20 um, 0 | 0 um (no N+ outside a well), 0 | | | CI run |

The efficiency bench and the model bench's rail run start from their operating point (VIN and
en up, VOUT at 2.95 V) and average over whole limit cycles from the first cmp rise after 2 us to
the first after 3.8 us, where the limit cycle has settled at every corner. After a wake it
settles only some 6 us after en at slow, and windows taken earlier read high (37.6 % at slow;
notes on the efficiency windows). The sleep bench ramps VIN with en low and every other pin
static, and averages the current from VIN and every pin over 30 to 40 ms: each boost latch is
then still in its rest state (ya 1.32 V, yb 0.16 uV in both).

The trimmed means lie -0.21 %, +0.53 % and -0.35 % from 3.00 V at typical, slow and fast (2.994,
3.016 and 2.989 V), and -0.40, -0.26, -0.30, +0.25, +0.34, +0.01, -0.17 and -0.08 % over
mismatch samples 1 to 8 (2.988, 2.992, 2.991, 3.008, 3.010, 3.000, 2.995 and 2.998 V at codes
19, 16, 19, 19, 18, 14, 18 and 15): all within the +-1 % that the centred trim aims for. Their
untrimmed errors at code 16 were -2.33 % to +1.25 %. The search runs at 27 C and 1.20 V, so the
corners' trimmed means also carry the threshold's drift with temperature and supply. Each window
holds two whole limit cycles, from the first rise of cmp after 0.25 us to the third: the bursts
hold whole clock cycles, and at typical short and long cycles alternate, so a single cycle's
mean depends on which comes first (notes on the trim bench's CPU). Each deck of the trim bench
is first run for 1 ns, and a deck whose operating point shows trouble wakes from VIN = 0
instead. The regulation decks start in the comparator's run state (the tester 50 mV below the
threshold until the relay opens) and woke in 5 of 22 (one in sample 4, both in samples 5 and 7);
the search decks, which start in test mode, woke in samples 2, 3 and 5. Regulations that stopped
at the 0.2 ns step ran again at 0.1 ns at slow and in sample 1 (once each; notes on the
whole-rail benches at 0.2 ns).

The trimmed window's peak to peak was 48.2, 54.1 and 34.1 mV at typical, slow and fast, and 29.4
to 50.0 mV over the eight samples (cmp's shortest gap 196.9 to 549.5 ns over the corners and
samples): whole limit cycles in every sample. The datasheet's plots and their figures are in
doc/plots.md: `make plots` ran again on 2026-12-27 (02:38 to 03:21, 2316 s for its longest
step) on the circuit and benches of commit 2097670, with the efficiency runs from their
operating point.

The crossings (slow hot, fast cold and fast hot at 1.08 V, passives against transistors) are in
doc/crossings.md: every block's shortest bench met its rows there, and the whole study ran again
with the steered comparator. It has not been run again since the boost latches' shutdown clamp
and the efficiency bench's new start.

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
plots (doc/plots.md, about 40 minutes on 3 cores), all outside CI. `make plots` last ran on
2026-12-27 (2316 s for its longest step, see Results); `make sweep` (347 s) was run on a clean
clone of commit 742870a on 2026-12-25 and gave the committed table but for its run times. `make
flow` runs the trim logic through the stock flow. .ci/run installs what it needs, runs `make test` and prints signoff/pending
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
3047 s (50.8 minutes) and 23,364 CPU s (user and system of every process it started), so both are
missed, by 69 % and 62 %. The run before it (2026-12-26 14:12) took 4097 s and 31,998 CPU s on a
machine that was slower that day (notes on CI's CPU budget, round 5), so the two sums do not
compare. A first run of this work (2026-12-27 02:49, clean clone of 2097670) ended SIGNOFF FAIL
after 3447 s and 23,642 CPU s: the stress deck at typical stopped at 5.749 us at its 0.1 ns step.
The stress bench now runs a deck that stops once more at 0.07 ns, and in the CI run it did so at
typical (2777 s of wall time there, against 1562 and 1743 s at fast and slow).

Every whole-rail transient with the pump running uses a 0.1 or 0.2 ns largest step (notes on
whole-circuit transients that stop with "timestep too small", and on the whole-rail benches at
0.2 ns), so its CPU follows its simulated time. The benches therefore end as soon as their figures
are known: top_reg, eff and the model bench's rail run pause at the last cmp rise of their window
(stop when, guarded resumes); the startup bench ends once VOUT has stayed in its 2 % band over two
whole limit cycles whose means agree within 0.5 %; the stress bench ends 0.5 us after its second
wake, since every figure's maximum lies before that. The efficiency bench and the model bench's
rail run start from their operating point, where the limit cycle has settled by 2 us. The trim
bench starts each deck from its operating point, runs the search at a 2 ns largest step (the pump
is stopped in test mode) and the two regulations side by side, at 0.2 ns with retries at 0.1 and
0.07 ns (notes on the trim bench's CPU). The shutdown bench takes a 0.2 ns step, since its figure
is a leakage averaged 7 us after the shutdown. The sleep bench holds every pin static, so it takes
a 2 us step over its 40 ms; its VIN ramp is written in 100 ns pieces, after each of which ngspice
takes a short step, since a step of 100 ns or more across the power-up stopped the run. The
sign-off simulations use KLU; the trim regulations and the model bench's .noise decks select
Sparse.

Each bench's runs in CI, its largest step and simulated time, the CPU of one run (`/usr/bin/time`
on bench runs at one corner, with up to seven other ngspice runs on the 8-core machine: of
2026-12-26 at typical, before the boost latches' clamp, and of 2026-12-27 for eff, model, sleep
and the stress bench's retry), and the wall time of each run in the CI run (both configurations
side by side, up to 16 processes on 8 cores, from each run folder's first to last file, so it
carries contention):

| bench | runs in CI | step | simulated a run | CPU s a run | wall in the CI run |
|---|---|---|---|---|---|
| stress | 3 | 0.1 ns, 0.07 ns where a run stops | 10.5 us | 1314 (typical, 2026-12-26); at typical the deck now stops at 5.75 us (607) and runs again at 0.07 ns (1206, in a copy with fewer nodes saved) | 1562 to 2777 s |
| trim (search, two regulations side by side) | 11 | 2 ns search, 0.2 ns regulations | search to done, 10.3 us; regulations 1.1 to 2.3 us | 559 (typical), 696 (slow), 622 (fast); about 870 a sample (samples 1 and 2) | 434 to 893 s |
| startup | 3 | 0.2 ns | until settled, 6.8 us at typical (10 us at most) | 681 | 842 to 960 s |
| model | 3 | 0.1 ns | the pump deck, the rail run from its operating point to about 4 us, the comparator deck | 622 (mean of the three corners, 1866 in all) | 564 to 662 s |
| shutdown | 1 (fast) | 0.2 ns | 13 us | 874 (typical) | 766 s |
| top_reg | 3 | 0.1 ns | 4.3 us | 562 | 369 to 471 s |
| eff | 3 | 0.1 ns | 3.9 us from its operating point | 432 (mean of the three corners, 1295 in all) | 343 to 364 s |
| pump (signoff/ar_pump.toml) | 9 (3 corners, 2 faults at each) | 0.1 ns | 3 us | 172 | 266 to 290 s (the corners' runs) |
| comp (two decks a corner: its VIN and 1.08 V) | 6 + 8 samples | 2 ns on the ramps | about 70 us of transients a deck, and dc sweeps | 283 for the two decks | 101 to 126 s a deck |
| sleep | 1 (fast) | 2 us | 40 ms | 95 (fast) | 156 s |
| comp_edge | 3 + 24 samples (8 at each corner) | 1 to 2 ns | about 28 us in three transients | 67 (typical), 80 (fast) | 42 to 50 s |
| divider | 3 | 2 ns, 20 ns | 56 us, 60 us | 145 | 75 to 79 s |
| lvlshift | 3 | 1 ns | 8 us, 9 us | 6 | 3 s |
| unburned | 3 | 20 ns | 30 us | 36 | 7 to 16 s |
| rules, trim_rtl, trim_reset, trim_flow | 1 each | | | | 0 to 91 s |

Summed over the runs that CI makes, these give about 24,000 CPU s before the pump configuration's
nine runs (about 1,500 s), with the trim bench's eleven runs about 7,500 of it; the CI run's own
sum, with the pump configuration, was 23,364 CPU s. No lever measured so far comes near the
remaining gap without taking away rows, corners or samples, or a larger step where the kit's
models then stop, and neither is allowed; so the budget stays missed and listed (signoff/pending
ci_cpu).

## Open items

signoff/pending lists every row that is not met (none in the CI run) and the figures that stay
listed:
- ci_cpu: CI took 23,364 CPU s against 14,400 and 50.8 minutes against 30 in the CI run; see
  Bench and CI times.
- pump_gate_drive: the switch gate drive meets the pump current row but not the plan's VSG figure
  (notes on the pump's switch gate drive at slow, -20 C).

In the CI run the sign-off noted that the unburned bench's operating point at typical and slow
came from ngspice's transient fallback, which finished; the unburned code's ratio agreed with code
0's within 0.02 % at each corner. That bench's comparator load sits with test low, where the
steered comparator's operating point is not found cleanly (notes on the model bench's comparator
operating points).

Also open, with no row of the specification behind them: the shutdown current stretch (68.1 nA
against 20 nA 7 to 9 us after en falls, notes on the shutdown leak; after 30 to 40 ms of sleep
the rail draws 6.44 nA). doc/design_review.rst follows every review finding with the bench, row
or test that covers it; notes/ keeps each design failure with its cause and fix.
