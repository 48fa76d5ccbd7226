# adaptrail

adaptrail is a regulated 3.0 V gate-drive rail for a wearable biopotential chip in IHP SG13G2. It is
pumped from the 1.2 V core supply (VIN 1.08 to 1.32 V), trimmed in production, and powers the level
shifter that drives an electrode-switch gate. A four-stage Dickson pump with gate-boosted sg13_hv
PMOS transfer switches runs in bursts of whole 20 MHz clock cycles, gated by a hysteretic
comparator that compares a trimmed rhigh divider with the 0.6 V reference. The same comparator
serves the production trim: in test mode a successive-approximation search in SystemVerilog
(rtl/ar_trim.sv) finds the divider code at a forced 3.00 V, approaching each decision from the run
state, so the comparator's offset and the divider's error are trimmed out together.

Every analog block is hand-written SPICE on the kit's devices (cells/), one block a file, with the
reasons for the sizes beside the devices. No layout is drawn yet: every figure below is from the
schematic. The datasheet is docs/datasheet.md.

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
| cells/ar_clkdrv.spice | non-overlapping clock driver, sg13_lv chains behind an sg13_hv header, gating latch, active-low boost phases |
| cells/ar_pump.spice | four-stage Dickson pump, cap_cmim stages, sg13_hv PMOS switches with switched wells, boost caps and keepers |
| cells/ar_divider.spice | rhigh divider with compensation caps, 32-code tap mux, code select, unburned-pin keepers, VOUT discharge |
| cells/ar_comp.spice | hysteretic comparator, long-channel NMOS input pair, rhigh bias, enable foot |
| cells/ar_lvlshift.spice | cross-coupled sg13_hv level shifter and tapered driver into 2 pF |
| cells/adaptrail.spice | top level: the five blocks and the 100 pF cap_cmim decap |
| rtl/ar_trim.sv | successive-approximation trim search |

## Results

Every figure is from the schematic (the kit's SPICE models, no extraction). "Sign-off run" is the
full `signoff run signoff/adaptrail.toml` of 2026-12-24 (before the unburned-pin test moved to its
own bench); "bench run" is `signoff sim signoff/adaptrail.toml BENCH --corner CORNER` of the same
day with the committed cells. "Stopped" means ngspice ended that run early (see Open items).

| row | limit | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C | run |
|---|---|---|---|---|---|
| function_typical, function (mean VOUT, code 16, 10 uA) | 2.76 to 3.24 V | 3.010 V | stopped | stopped | sign-off run |
| ripple (10 uA, driver static) | at most 120 mV | 50 mV | stopped | stopped | sign-off run |
| supply_current (10 uA) | at most 200 uA | 82 uA | | | sign-off run |
| reverse_current (own row) | at most 0.1 uA | 2.6 pA | stopped | stopped | sign-off run |
| vout_trimmed | 2.94 to 3.06 V | 2.989 V (code 15) | stopped | stopped | sign-off run |
| vout_trimmed_mismatch (8 samples) | 2.94 to 3.06 V | 2.978 V in sample 5; 7 samples stopped | | | sign-off run |
| untrimmed_error (reported) | | +0.48 % | stopped | stopped | sign-off run |
| trim_span_low | at most -8 % | -8.66 % | -8.62 % | -8.71 % | bench runs |
| trim_span_high | at least 8 % | +9.75 % | +9.70 % | +9.82 % | bench runs |
| unburned_code (own row) | at most -8 % | -8.66 % | -8.62 % | -8.71 % | bench runs |
| startup (10 uA, VIN 1.08 V) | at most 10 us | 6.7 us, then stopped | no regulation in 14 us | stopped | sign-off run |
| efficiency (20 uA) | at least 18 % | stopped | no regulation | stopped | sign-off run |
| shutdown_current (fast, 85 C) | at most 100 nA | 2.9 nA (outside the row's corner) | | stopped | bench run, sign-off run |
| ls_delay (into 2 pF) | at most 20 ns | 3.4 ns | 5.2 ns | 3.0 ns | sign-off run |
| comp_headroom (VIN 1.08 V) | at least 0 mV | 117 mV | 95 mV | 117 mV | sign-off run |
| hv_rating | at most 3.3 V | 3.45 V (miss) | stopped | stopped | sign-off run |
| cmim_rating | at most 15 V | 3.07 V | stopped | stopped | sign-off run |
| lv_rating (own row) | at most 1.65 V | 2.10 V (miss) | stopped | stopped | sign-off run |
| model_efficiency, trim_logic_*, trim_flow_* | | not built | | | |

The pump bench (VOUT held at 3.0 V, no row) gives 49 uA at typical (bench run).

## Running it

The project needs ngspice, Icarus Verilog, Python 3 with numpy and pytest, GNU make, and `signoff`,
the sign-off command installed on the machine. Only the last line of `signoff run`, SIGNOFF PASS,
is a sign-off; SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

```
make run     # the whole circuit at typical (top_reg bench), printing its figures
make test    # the measurement tests, then signoff run over every bench and corner
```

`make bench BENCH=pump CORNER=slow_1p08V_m20C` runs one bench at one corner while designing.
.ci/run installs what it needs, runs `make test` and prints signoff/pending and its own run time.

## Bench times at typical

Wall time of `signoff sim signoff/adaptrail.toml BENCH --corner typ_1p20V_27C` on this machine
(8 cores), with the other benches running beside it:

| bench | time | bench | time |
|---|---|---|---|
| top_reg | 128 s | stress | 435 s |
| trim | 359 s | startup | 271 s (stopped) |
| eff | 106 s (stopped) | shutdown | 219 s |
| divider | 80 s | lvlshift | 117 s |
| comp | 13 s | pump | 35 s |

The full sign-off run took 1835 s, of which the last 12 minutes waited on one trim sample that ran
into the 30-minute limit; the trim bench now stops a run after 12 minutes. .ci/run on a clean
clone with an empty HOME then took 1140 s (19 minutes) and ended SIGNOFF OPEN.

## Open items

signoff/pending lists every row that is not met, with its best figure and corner, and under keys
without a colon the parts of the specification that are not built yet: the behavioural model and
its bench, the trim logic's own bench, reset test and flow, the pump core's layout, and the four
planted faults. docs/review.md follows the design review's findings, and doc/design_review.rst the
cases of the second review of the plan. notes/ keeps each design failure met so far with its
cause and fix.

Long whole-circuit transients can stop with "timestep too small" when a Newton iterate of the
kit's PSP model diverges and leaves NaN in the solution (notes/sim-timestep-too-small.md). Where a
bench stopped this way at a corner, its rows have no figure there and stand in signoff/pending with
that reason.
