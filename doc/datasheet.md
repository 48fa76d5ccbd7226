# adaptrail datasheet

adaptrail regulates a 3.0 V gate-drive rail from the 1.2 V core supply of IHP SG13G2. A four-stage
Dickson pump with gate-boosted sg13_hv PMOS transfer switches runs in bursts of whole 20 MHz clock
cycles, gated by a hysteretic comparator that watches a trimmed rhigh divider against the 0.6 V
reference. The comparator's hysteresis is a current of 1/35 of its tail, which always flows and is
steered between its two loads, so it is set by a ratio of matched bias units and the absolute
temperature, and is there at the comparator's own edge: it decides once at each crossing. One level shifter
drives a 2 pF electrode-switch gate from the rail. The production trim uses the regulation
comparator itself, so the comparator's offset and the divider's error are trimmed out together.

The boost phases swing a doubled supply (about 2 VIN) made inside the clock driver. The pump core
is drawn and its figures come from its extracted netlist (capacitance only); the other blocks are
schematics with estimated wire loads. The specification's limits are in
signoff/adaptrail.limits.toml.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vin, vss | supply | 1.08 to 1.32 V | core supply; the rail runs from it alone |
| en | in | VIN | 1: run; 0: shutdown (clocks stopped, switches off, comparator off, VOUT discharged) |
| test | in | VIN | 1: trim mode (pump gated off, clock running, divider code from sar0..sar4, comparator without hysteresis, tap 0.53 % above its regulation ratio) |
| ck, ckb | in | VIN | 20 MHz two-phase clock |
| vref | in | 0.6 V | reference |
| in | in | 1.2 V logic | level-shifter input |
| trim0..trim4 | in | VIN | static trim code from the fuses; code 0 gives the lowest VOUT, code 16 is nominal |
| sar0..sar4 | in | 1.2 V logic | code from the trim logic, used only while test = 1 |
| vout | out | 3.0 V | regulated rail, 100 pF of cap_cmim on chip |
| drv | out | 0 or VOUT | level-shifter output into 2 pF |
| cmp | out | VIN | comparator output (1: VOUT low, pump runs), read by the trim logic |

## Modes

| mode | en | test | behaviour |
|---|---|---|---|
| shutdown | 0 | x | clocks rest with p1 = p2 = 0 and b1n = b2n = 1, each boost latch held in its rest state, switches off, comparator bias cut, VOUT discharged to 0 |
| regulation | 1 | 0 | the pump runs whole clock cycles while cmp = 1 and stops between the comparator's thresholds |
| trim | 1 | 1 | the pump is gated off, the divider takes sar0..sar4, the comparator holds its hysteresis current in the run-state position (one threshold, no memory), cmp goes to the trim logic |

VIN ramps with en low: the switches stay off and VOUT stays at 0. A wake needs only VIN, the clock
and vref; the 1.2 V logic domain may stay off.

## Electrical characteristics

Min and max are the lowest and highest figure over the three sign-off corners (typ_1p20V_27C,
slow_1p08V_m20C: ss, 1.08 V, -20 C; fast_1p32V_85C: ff, 1.32 V, 85 C), typ is the typical corner's;
a row that the specification names at one corner has that figure alone. Source: "rail" is the whole
circuit at transistor level with the pump core extracted and the other blocks schematic; "schematic"
is a block bench; "model" is the Python model. Run: CI is the .ci/run of 2026-12-27 04:13 on a clean
clone of commit d6731a2 (both configurations SIGNOFF PASS).

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| VOUT, code 16 | 10 uA, mean over whole limit cycles | 2.953 | 2.978 | 3.005 | V | 2.76 to 3.24 | rail | CI |
| VOUT after trim | 10 uA, two whole limit cycles, found code | 2.989 | 2.994 | 3.016 | V | 2.94 to 3.06 | rail | CI |
| VOUT after trim, 8 mismatch samples | typical, 10 uA | 2.988 | | 3.010 | V | 2.94 to 3.06 | rail | CI |
| untrimmed error at code 16 | 10 uA, offset included | -1.54 | -0.81 | -0.04 | % | reported | rail | CI |
| untrimmed error, 8 mismatch samples | typical, 10 uA | -2.33 | | +1.25 | % | reported | rail | CI |
| ripple, peak to peak | 10 uA, driver static, code 16 | 36.0 | 55.0 | 54.3 | mV | at most 120 | rail | CI |
| ripple after trim, 8 mismatch samples | typical, 10 uA, found code, two whole cycles | 29.4 | | 50.0 | mV | at most 120 (own row) | rail | CI |
| supply current | 10 uA | | 100.0 | | uA | at most 200 | rail | CI |
| efficiency | 20 uA, whole limit cycles after 2 us from the operating point | 22.1 | 26.9 | 30.7 | % | at least 18 (25 at typical, stretch) | rail | CI |
| efficiency, model | 20 uA | 24.0 | 28.3 | 32.6 | % | within 15 % of the rail | model | CI |
| start-up, en to VOUT within 2 % | 10 uA, VIN 1.08 V, first entry into the band (see Regulation and start-up) | 4.74 | 4.78 | 5.19 | us | at most 10 | rail | CI |
| shutdown current | fast_1p32V_85C, trim logic unpowered, 7 to 9 us after en falls, clock toggling | | | 68.1 | nA | at most 100 (20, stretch: missed) | rail | CI |
| shutdown current after a long sleep | fast_1p32V_85C, 30 to 40 ms after VIN's ramp with en low, every pin static | | | 6.44 | nA | at most 100 (own row) | rail | CI |
| pump current into 3.0 V | VOUT held, clock running | 48.6 | 56.8 | 61.9 | uA | at least 35 (own row) | extracted core, schematic driver | CI |
| reverse current | burst gap, VOUT held at 3.0 V | 0.04 | 0.74 | 4.8 | nA | at most 100 (own row) | extracted core | CI |
| trim span, code 0 | VOUT forced | -8.71 | -8.65 | -8.62 | % | at most -8 | schematic | CI |
| trim span, code 31 | VOUT forced | 9.70 | 9.75 | 9.82 | % | at least +8 | schematic | CI |
| trim step, of the divider ratio | each code | 0.58 | | 0.60 | % | | schematic | CI |
| test-mode tap offset | test = 1, codes 5 and 26 | 0.49 | 0.53 | 0.57 | % | | schematic | divider bench, typical |
| unburned pins (code 0) | | -8.71 | -8.67 | -8.62 | % | at most -8 (own row) | schematic | CI |
| level-shifter delay | 1.2 V logic to drv, 2 pF, worst edge | 3.30 | 3.70 | 5.21 | ns | at most 20 | schematic | CI |
| comparator headroom | 0.6 V common mode, VIN 1.08 V | 100 | 152 | 164 | mV | at least 0 | schematic | CI |
| comparator hysteresis at VOUT | codes 0, 16 and 31 | 11.0 | 14.2 to 17.0 | 21.2 | mV | 10 to 25 (own rows) | schematic, with the divider | CI |
| comparator hysteresis at VOUT, 8 mismatch samples | typical, codes 0, 16 and 31 | 13.9 | | 17.8 | mV | 10 to 25 (own rows) | schematic, with the divider | CI |
| comparator delay | 2 mV beyond either threshold | 16.5 | 17.5 | 25.7 | ns | at most 30 (own row) | schematic | CI |
| comparator thresholds apart in test mode | code 16, at VOUT | 0.002 | 0.003 | 0.005 | mV | at most 1 (own row) | schematic, with the divider | CI |
| comparator edges after a threshold crossing | code 16, each threshold both ways, at the rail's rate and on the divider's slow tail, 500 ns | 1 | 1 | 1 | edges | exactly 1 (own row) | schematic, with the divider | CI |
| comparator edges after a crossing, 8 mismatch samples at each corner | as above | 1 | | 1 | edges | exactly 1 (own row) | schematic, with the divider | CI |
| cmp's shortest low time in a regulation window | the smallest over top_reg and the trim bench's regulations (10 uA) and the eff bench (20 uA) | 101.0 | 151.6 | 228.2 | ns | at least 50 (own rows) | rail | CI |
| sg13_hv, largest terminal voltage | start-up, shutdown, second wake | 3.08 | 3.08 | 3.15 | V | at most 3.3 | rail | CI |
| sg13_lv, largest terminal voltage | as above | 1.29 | 1.47 | 1.52 | V | at most 1.65 (own row) | rail | CI |
| cap_cmim, largest voltage | as above | 3.03 | 3.04 | 3.07 | V | at most 15 | rail | CI |

The comparator's hysteresis at VOUT is the figure at its input times the divider's ratio (4.57 at
code 0, 5.00 at code 16, 5.49 at code 31); at the input it is about 3.0 mV at typical. It follows
the absolute temperature, so it is smallest at slow and cold and largest at fast and hot. The
largest, 21.2 mV at code 31 at fast, lies 1.9 mV above the code 16 figure that the fast corner's
ripple (36.0 mV) includes. The comparator bench ramps code 16 and scales its hysteresis to codes 0
and 31 by the ratio of their test-mode thresholds at VOUT: its input draws no dc current, so its
thresholds at the tap are the same at every code.

The comparator decides once at each crossing: its hysteresis current always flows and is only
steered between its two loads, so it is there at the comparator's own edge. comp_edge crosses each
threshold both ways at the rail's rate (0.1 V/us at VOUT) and on the divider's slow tail (the tap
creeping at under 0.1 mV/us) and counts out's edges in the 500 ns after the first. In test mode
the steering is held in the run state's position; in run mode the steering starts to move as the
gate stage does, so the run-state threshold lies 1.6 to 2.8 mV below the test-mode one at VOUT
(comp bench, code 16), a term of the residual error after trim below.

## Trim

The trim pins are read as a 5-bit code, trim0 the least significant bit. Each step moves the
divider ratio by 0.58% to 0.60% of nominal (about 17 mV at VOUT); code 0 sets VOUT 8.6% below
nominal and code 31 sets it 9.7% above (divider bench, every corner). Since the threshold is
VREF over the ratio, its steps grow from 14.9 mV at code 0 to 21.3 mV at code 31 (operating points
of the divider with the comparator on its tap, `make plots`, figure below).

Unburned fuses read 0. Each trim pin has a half keeper inside the divider: an open pin is held at
0 and a driven 1 overpowers the keeper and turns it off, so the pins draw no static current at any
code. An untrimmed part therefore regulates at code 0, the lowest VOUT (own row unburned_code).

### Tester procedure

1. Power VIN at 1.20 V and the 1.2 V logic domain at 27 C, run the clock, set vref to 0.6 V.
2. Raise en and test. The pump is gated off.
3. Force 3.00 V on VOUT through the tester's source.
4. Pulse rst_n of the trim logic and wait for done (10.2 us at 20 MHz).
5. Read sar0..sar4 and burn that code into the fuses. A code above 16 is burned only where the
   search returned it.
6. Release VOUT, lower test, and check the regulated mean against the trimmed limit.

While test = 1 the comparator holds its hysteresis current in the run-state position, so it trips
at its upper threshold, the one that ends each burst, in both directions and keeps no memory. The
divider's tap sits 0.53 % above its regulation ratio in test mode (0.49 % at code 5 to 0.57 % at
code 26, divider bench), so the search finds the code whose regulation threshold lies up to one step
above 3.00 V plus 0.53 %. Each trial code is preceded by a preset three codes above it, so the tap
approaches every decision by a small step from the same side. The preset and the trial are each
held for 1 us, and done rises one clock cycle after the code reaches sar0..sar4. A trial bit is kept
when the comparator reads stop, so the result is truncated: the trimmed test-mode threshold lies up
to one step below 3.00 V. The tap's residual from its three-code approach reads VOUT up to about
4 mV low, so a part whose threshold lies that close below 3.00 V can be trimmed one code low (the
logic's bench counts these as near-threshold decisions). Every code from 0 to 31 can be returned.

### Trim resolution and residual error

The trim resolution is one code: 0.58 % to 0.60 % of the divider ratio (about 17 mV), divider bench at every
corner. After trim, the regulated mean differs from 3.00 V by these parts, each as a share of VOUT:

| part | size | sign |
|---|---|---|
| truncation: the found code's test-mode threshold lies up to one step below 3.00 V | 0 to 0.60 % (0.30 % on average) | low |
| test-mode tap offset: the regulation threshold lies that much above the test-mode one | 0.49 to 0.57 % (0.53 % at typical) | high |
| half the hysteresis: the mean lies between the thresholds | 0.18 to 0.35 % at the corners over codes 0 to 31 (11.0 to 21.2 mV, comp bench); 0.23 to 0.30 % in its eight mismatch samples (13.9 to 17.8 mV) | low |
| steering: the run-state threshold lies below the test-mode one (comp bench, code 16) | 0.05 to 0.09 % (1.6 to 2.8 mV) | low |
| tap residual of the three-code approach (near-threshold decisions, one code) | 0 to 0.60 % in those parts | low |
| overshoot: the pump runs whole clock cycles after cmp falls (comparator delay 16.5 to 25.7 ns) | included in the measured means | high |
| comparator noise, 3 sigma (model bench, estimate) | 0.13 % (1.25 to 1.27 mV rms at VOUT) | either |
| one limit cycle against the next (each burst holds whole clock cycles; short and long cycles alternate at typical) | 2.985 to 2.997 V over ten cycles at typical, code 17 (0.4 %); the trimmed figure is the mean of two whole cycles (notes on the trim bench's CPU) | either |

The offset is half a step plus half the hysteresis, so the terms of the two signs cancel on
average. The measured trimmed means, each over two whole limit cycles, lie -0.35 % to +0.53 % from
3.00 V at the corners and -0.40 % to +0.34 % over the eight mismatch samples (CI run), within the
+-1 % that the terms above allow. The search runs at 27 C and 1.20 V, so the corners' means also
carry the threshold's drift with temperature and supply: the slow corner's is the highest. In
the CI run of 2026-12-26 00:53, whose windows were one cycle and whose regulation decks mostly
woke from VIN = 0, the slow corner read +1.11 %.

## Plots

Made by `make plots` (scripts/plots.py, study/plots.toml) on 2026-12-27, 02:38 to 03:21, on the
circuit and benches of commit 2097670 (the circuit of the CI run); each plot's runs and figures
are in doc/plots.md. The pump core is extracted in every whole-rail run.

![Efficiency against load current at typ_1p20V_27C: whole rail (transistors) at 5, 10, 20 and 40 uA, and the behavioural model's curve](plot_efficiency.png)

Efficiency at typ_1p20V_27C: 17.8, 23.0, 26.9 and 29.9 % at 5, 10, 20 and 40 uA (whole rail
from its operating point, averaged over five to seven whole limit cycles from the first cmp rise
after 2 us), model 19.3, 24.5, 28.3 and 30.6 %. The 20 uA point is the efficiency bench's deck
and window, 26.9 % in the CI run as well.

![Start-up waveform at typ_1p20V_27C, 10 uA: VOUT and cmp from the enable edge](plot_startup.png)

Start-up at typ_1p20V_27C and VIN 1.20 V: 3.88 us from the enable edge to within 2 % of 2.983 V,
run at a 0.07 ns largest step (at 0.1 ns an earlier copy of the deck stopped at 6.0 us). The
specification's row is taken at VIN 1.08 V (4.78 us at typical in the CI run).

![Regulation threshold against trim code at the three corners, with the 3.00 V +-2 % band](plot_trim.png)

The divider's threshold, VREF over its ratio, at every code and corner: 2.734 to 2.743 V at code
0, 2.995 to 3.001 V at code 16, 3.289 to 3.292 V at code 31. The comparator's offset and
hysteresis are not in this plot; the trim takes them out with the divider's error.

![The pump core ar_pump as drawn](ar_pump_layout.png)

## Input current

While the pump runs, the rail draws the pump's own charge, the charge that the clock and boost
drivers move, and the plate-parasitic charge. Between bursts only the static current flows. At
typ_1p20V_27C, pump core extracted, VOUT held at 3.0 V (pump bench run of 2026-12-24, 22:52, and
the model bench's run at the same corner):

| part | current from VIN |
|---|---|
| pump, (N + 1) x I(VOUT) for I(VOUT) = 56.8 uA | 284 uA |
| clock and boost drivers, 6.64 pJ a cycle at 20 MHz | 111 uA |
| plate parasitics and the rest of the burst input | 40 uA |
| burst total (pump bench iin) | 435 uA |
| static: comparator, divider and drivers at rest (model bench) | 21.0 uA |

The drivers take 4.5 pJ a cycle at slow_1p08V_m20C and 8.8 pJ at fast_1p32V_85C (model bench).
At a load current I_load the pump runs a share D = I_load / I(VOUT) of the time, so the average
input current is D times the burst total plus the static current.

## Regulation and start-up

The regulation is hysteretic: the comparator starts and stops the pump in whole clock cycles, and
there is no linear loop to compensate. The ripple row (top_reg bench at every corner) bounds the
limit cycle, and the pump current row (own row pump_current, at least 35 uA at every corner)
bounds the start-up. The doubler that makes vb2 is cross-coupled and starts from the VIN ramp at
every corner in the startup and stress benches, which begin from VIN = 0 with en low and no
initial conditions.

The start-up time runs from the enable edge to VOUT's first entry into 2 % of its final value,
which the startup bench takes as the mean of the second of two whole limit cycles after the
start-up burst. At slow_1p08V_m20C VOUT overshoots that band once after the entry (to 3.068 V)
while the limit cycle settles, and it stays within 2 % of its settled mean (2.994 V) from 5.71 us
after the enable edge (the startup deck run on to 14 us at slow, 2026-12-27). The specification's
10 us holds either way.

## Behavioural model

model/adaptrail_model.py implements the switch-resistance-aware Dickson model of "A Comprehensive
Optimization Methodology for Designing Charge Pump Voltage Multipliers" (its relations for VMAX,
RPMP with the switch-resistance factor, the input current with the top- and bottom-plate ratios
alpha T and alpha B, and the efficiency), evaluated at the burst current I(VOUT) with the duty
D, plus the drivers' energy per cycle and the static current. The model bench (command bench
model) takes RPMP, VMAX and alpha T from a pump run at the same corner with VOUT held at 2.8 V and
3.1 V, alpha B from the extracted core's plate loads, and the comparator's noise from a .noise run
(an estimate: ngspice has no periodic noise analysis). The transistors' efficiency is the model
bench's own rail run, the efficiency bench's deck and window. Model bench runs of the CI run, pump
core extracted, other blocks schematic:

| figure | typ_1p20V_27C | slow_1p08V_m20C | fast_1p32V_85C |
|---|---|---|---|
| efficiency at 20 uA, model / transistors | 28.3 / 26.9 % | 32.6 / 30.7 % | 24.0 / 22.1 % |
| relative error (row model_efficiency, at most 15 %) | 5.1 % | 5.9 % | 8.4 % |
| RPMP, VMAX | 41.8 kOhm, 5.38 V | 41.1 kOhm, 4.99 V | 46.2 kOhm, 5.86 V |
| alpha T, alpha B | 0.189, 0.011 | 0.173, 0.010 | 0.196, 0.013 |
| comparator hysteresis at VOUT, code 16 (the model's sweep) | 17.3 mV | 13.6 mV | 22.2 mV |
| comparator noise at VOUT, rms (estimate) | 1.27 mV | 1.25 mV | 1.27 mV |

The comparator's noise fell from about 2.4 mV with the earlier comparator, whose input pair was
1 um by 1 um, to 1.25 to 1.27 mV with the pair in weak inversion (8 um by 0.4 um).

The model's optimum for this specification (doc/model_optimum.png, model only) lies near 10 to
13 MHz, a switch-to-capacitor area ratio of 0.05 to 0.09 and about 4.6 pF a stage, against the
drawn 20 MHz, 0.19 and 4.06 pF; the model puts the optimum's efficiency at 32.4 % at typical
against its 28.5 % as drawn. The clock frequency is the specification's. `make sweep` compares the
model with ngspice over 10, 20 and 40 MHz and half, drawn and double switch width (doc/sweep.md):
within 10 % on I(VOUT) at 10 and 20 MHz, and up to 37.5 % low at 40 MHz with half-width
switches. Doubling the switch width barely moves I(VOUT) in the transistors, so the optimum's
smaller switches are a model-only figure.
