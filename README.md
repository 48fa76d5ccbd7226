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
are schematics with estimated wire loads. "CI run" is the .ci/run of 2026-12-26 14:12 on a clean clone of
commit 2ed68ac, with an empty HOME: signoff/adaptrail.toml and signoff/ar_pump.toml both ended
SIGNOFF PASS (38 of 38 spec items and both faults in adaptrail; DRC, LVS, extraction, 3 of 3 spec
items and both faults in ar_pump), in 4097 s of wall time and 31,998 CPU s. Against the run before
it (2026-12-26 00:53, commit 3f2dc2a, SIGNOFF PASS) only the trim bench's figures and the level
shifter's delay changed: the trim bench's regulations start in the comparator's run state and
measure two whole cycles, and the level-shifter bench takes a 1 ns largest step (notes on the
trim bench's CPU and on CI's CPU budget, round 5); every other figure is the same.
Stretch rows gate nothing; the one missed is shutdown_current_stretch.

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 2.976 V | 3.008 V | 2.953 V | CI run |
| vout_trimmed (10 uA, two whole limit cycles) | 2.94 to 3.06 V | 2.994 V (code 17) | 3.016 V (code 17) | 2.990 V (code 18) | CI run |
| vout_trimmed_mismatch (8 samples at typical) | 2.94 to 3.06 V | 2.991 to 3.014 V | | | CI run |
| untrimmed_error (stretch, reported) | | -0.81 % | -0.04 % | -1.52 % | CI run |
| untrimmed_error_spread (stretch, 3 sigma of 8 samples) | | 6.49 % (mean -0.93 %) | | | CI run |
| ripple (10 uA, driver static) | at most 120 mV | 52.6 mV | 57.2 mV | 36.0 mV | CI run |
| ripple_mismatch (own row, trimmed window, 8 samples) | at most 120 mV | 29.4 to 50.1 mV | | | CI run |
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
| ls_delay (into 2 pF) | at most 20 ns | 3.70 ns | 5.21 ns | 3.30 ns | CI run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 152 mV | 164 mV | 100 mV | CI run |
| comp_hysteresis_low, _high (own rows, at VOUT, codes 0, 16, 31) | 10 to 25 mV | 14.2 to 17.0 mV | 11.0 to 13.2 mV | 17.6 to 21.2 mV | CI run |
| comp_hysteresis_low_mismatch, _high_mismatch (own rows, 8 samples) | 10 to 25 mV | 13.9 to 17.8 mV | | | CI run |
| comp_delay (own row, 2 mV beyond a threshold) | at most 30 ns | 17.5 ns | 25.7 ns | 16.5 ns | CI run |
| comp_test_memory (own row, test-mode thresholds apart) | at most 1 mV | 0.003 mV | 0.005 mV | 0.002 mV | CI run |
| comp_single_edge (own row, out's edges in 500 ns after a crossing's first) | exactly 1 | 1 | 1 | 1 | CI run |
| comp_single_edge_mismatch (own row, 8 samples at each corner) | exactly 1 | 1 in every sample | 1 in every sample | 1 in every sample | CI run |
| cmp_min_gap (own row, cmp's shortest low time, top_reg) | at least 50 ns | 206.0 ns | 464.4 ns | 191.4 ns | CI run |
| cmp_min_gap_eff (own row, efficiency bench) | at least 50 ns | 147.1 ns | 259.4 ns | 159.5 ns | CI run |
| cmp_min_gap_trim (own row, the trim bench's two regulations) | at least 50 ns | 215.6 ns | 547.0 ns | 197.5 ns | CI run |
| cmp_min_gap_mismatch (own row, 8 samples) | at least 50 ns | 201.0 to 407.6 ns | | | CI run |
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

The trimmed means lie -0.21 %, +0.52 % and -0.32 % from 3.00 V at typical, slow and fast (2.994,
3.016 and 2.990 V), and -0.30, +0.13, +0.30, +0.14, +0.08, +0.45, +0.07 and -0.27 % over mismatch
samples 1 to 8 (2.991, 3.004, 3.009, 3.004, 3.002, 3.014, 3.002 and 2.992 V at codes 22, 18, 16,
16, 15, 15, 16 and 24): all within the +-1 % that the centred trim aims for. Their untrimmed errors
at code 16 were -4.73 % to +0.94 %. The search runs at 27 C and 1.20 V, so the corners' trimmed
means also carry the threshold's drift with temperature and supply. Each window holds two whole
limit cycles, from the first rise of cmp after 0.25 us to the third: the bursts hold whole clock
cycles, and at typical short and long cycles alternate (26 and 47 mV peak to peak, means 2.986 and
2.994 V), so a single cycle's mean depended on which came first. In the CI run before, each window
was one cycle and ten of eleven runs woke their regulation decks from VIN = 0, and the means then
read higher (slow +1.11 %, 3.033 V; notes on the trim bench's CPU). Each deck of the trim bench is
first run for 1 ns, and a deck whose operating point shows trouble wakes from VIN = 0 instead. The
regulation decks now start in the comparator's run state (the tester 50 mV below the threshold
until the relay opens) and woke in 2 of 22 (code 16 in samples 5 and 8); the search decks, which
start in test mode, woke in samples 1 and 5. Regulations that stopped at the 0.2 ns step ran
again at 0.1 ns at fast (once) and in sample 4 (twice; notes on the whole-rail benches at 0.2 ns).

The trimmed window's peak to peak was 48.1, 54.1 and 33.4 mV at typical, slow and fast, and 29.4
to 50.1 mV over the eight samples (cmp's shortest gap 197 to 547 ns over the corners and
samples): whole limit cycles in every sample. The datasheet's plots and their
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
4097 s (68.3 minutes) and 31,998 CPU s (user and system of every process it started), so both are
missed, by 122 % and 128 %. The CI run before it (2026-12-26 00:53) took 3042 s and 23,705 CPU s
with the same benches but three. The machine was slower this time: benches that did not change
took 40 to 75 % longer in wall time than in that run (stress 2220 to 2455 s against 1454 to 1585 s,
startup 1109 to 1377 s against 805 to 984 s, the comparator bench 174 to 227 s a deck against 99
to 120 s), so the two CPU sums do not compare. What the three changes did, each measured on this
machine at one corner against the bench as it was (notes on CI's CPU budget, round 5): the level
shifter's bench 6 against 173 CPU s, comp_edge 67 against 88 s, and the trim bench 559 against
634 s at typical, with no regulation deck woken at the three corners. The sign-off as landed before
the first cuts spent about 27,400 CPU s (notes on CI's CPU budget, with the rounds of cuts and what
was dropped).

Every whole-rail transient with the pump running uses a 0.1 or 0.2 ns largest step (notes on
whole-circuit transients that stop with "timestep too small", and on the whole-rail benches at
0.2 ns), so its CPU follows its simulated time. The benches therefore end as soon as their figures
are known: top_reg, eff and the model bench's rail run pause at the last cmp rise of their window
(stop when, guarded resumes); the startup bench ends once VOUT has stayed in its 2 % band over two
whole limit cycles whose means agree within 0.5 %; the stress bench ends 0.5 us after its second
wake, since every figure's maximum lies before that. The trim bench starts each deck from its
operating point, runs the search at a 2 ns largest step (the pump is stopped in test mode) and the
two regulations side by side, at 0.2 ns with retries at 0.1 and 0.07 ns (notes on the trim bench's
CPU). The shutdown bench takes a 0.2 ns step, since its figure is a leakage averaged 7 us after the
shutdown. The sign-off simulations use KLU; the trim regulations and the model bench's .noise decks
select Sparse.

Each bench's runs in CI, its largest step and simulated time, the CPU of one run at typical
(`/usr/bin/time` on bench runs of 2026-12-26 at one corner, with up to seven other ngspice runs on
the 8-core machine), and the wall time of each run in the CI run (both configurations side by
side, up to 16 processes on 8 cores, from each run folder's first to last file, so it carries
contention):

| bench | runs in CI | step | simulated a run | CPU s a run | wall in the CI run |
|---|---|---|---|---|---|
| stress | 3 | 0.1 ns | 10.5 us | 1314 | 2220 to 2455 s |
| trim (search, two regulations side by side) | 11 | 2 ns search, 0.2 ns regulations | search to done, 10.3 us; regulations 1.1 to 2.3 us | 559 (typical), 696 (slow), 622 (fast); about 870 a sample (samples 1 and 2) | 538 to 1352 s |
| startup | 3 | 0.2 ns | until settled, 6.8 us at typical (10 us at most) | 681 | 1109 to 1377 s |
| model | 3 | 0.1 ns | the pump deck, the rail run to about 4 us, the comparator deck | 816 | 846 to 1109 s |
| shutdown | 1 (fast) | 0.2 ns | 13 us | 874 (typical) | 1025 s |
| top_reg | 3 | 0.1 ns | 4.3 us | 562 | 672 to 676 s |
| eff | 3 | 0.2 ns | 3.9 us | 360 | 369 to 417 s |
| pump (signoff/ar_pump.toml) | 9 (3 corners, 2 faults at each) | 0.1 ns | 3 us | 172 | |
| comp (two decks a corner: its VIN and 1.08 V) | 6 + 8 samples | 2 ns on the ramps | about 70 us of transients a deck, and dc sweeps | 283 for the two decks | 174 to 227 s a deck |
| comp_edge | 3 + 24 samples (8 at each corner) | 1 to 2 ns | about 28 us in three transients | 67 (typical), 80 (fast) | 70 to 109 s |
| divider | 3 | 2 ns, 20 ns | 56 us, 60 us | 145 | 145 to 188 s |
| lvlshift | 3 | 1 ns | 8 us, 9 us | 6 | 4 to 6 s |
| unburned | 3 | 20 ns | 30 us | 36 | 13 to 25 s |
| rules, trim_rtl, trim_reset, trim_flow | 1 each | | | | 0 to 143 s |

Summed over the runs that CI makes, these give about 24,000 CPU s before the pump configuration's
nine runs (about 1,500 s), with the trim bench's eleven runs about 7,500 of it, and a full machine
adds more. No lever measured so far comes near the remaining gap without taking away rows, corners
or samples, or a larger step where the kit's models then stop, and neither is allowed; so the
budget stays missed and listed (signoff/pending ci_cpu).

## Open items

signoff/pending lists every row that is not met (none in the CI run) and the figures that stay
listed:
- ci_cpu: CI took 31,998 CPU s against 14,400 and 68.3 minutes against 30 in the CI run, on a
  machine slower than in the run before (23,705 CPU s and 50.7 minutes); see Bench and CI times.
- pump_gate_drive: the switch gate drive meets the pump current row but not the plan's VSG figure
  (notes on the pump's switch gate drive at slow, -20 C).

The centred trim's aim of +-1 % is met at every corner and in every sample (trim_centre_slow, listed
after the run before, is closed; see Results). In the CI run the sign-off noted that the unburned
bench's operating point at typical and slow came from ngspice's transient fallback, which finished;
the unburned code's ratio agreed with code 0's within 0.02 % at each corner. That bench's
comparator load sits with test low, where the steered comparator's operating point is not found
cleanly (notes on the model bench's comparator operating points).

Also open, with no row of the specification behind them: the shutdown current stretch (68.2 nA
against 20 nA, notes on the shutdown leak). doc/design_review.rst follows every review finding
with the bench, row or test that covers it; notes/ keeps each design failure with its cause and
fix.
