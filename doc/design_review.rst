Design review
=============

The plan was reviewed before the first circuits were drawn (F1 to F9), a second time before the
first cut (R2-1 to R2-3), and a third time once the first cut had been measured (P1 to P5 for the
plan of the corners, layout and model work; RV1 to RV5 for the first cut as measured). The repair
of the pump's gate drive changed the architecture, so it was reviewed on its own before it was
built (GD1 to GD4), by a reviewer given only the specification, the plan and the repair. The
landed design was reviewed once more as measured (RV6 to RV8), and the second revision of the plan
(a second rail level, soft-start and hysteresis by a ratio) before it was built (Q1 to Q5; Q1 and
Q5 belong to the second level and soft-start, which are not built yet). The landed hysteresis by a
ratio was reviewed as measured (RV9 to RV11), and the landed design was read again for a long
sleep and for its efficiency windows (RV12, RV13). The table keeps each
failing case that held, its severity, the fix or the reason for none, and the bench, row or test
that covers it. Figures are from the runs named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - Boost clocks of the wrong polarity, and nothing held the switches off once the clocks
       stopped, so VOUT could flow back to VIN in a burst gap.
     - high
     - b1n and b2n are active low and rest high; each switch gate has a keeper and a 1 MOhm
       resistor to its own well.
     - pump bench reverse_ua (own row reverse_current, signoff/ar_pump.toml); stress bench from a
       VIN ramp with en low
   * - F2
     - The ripple budget broke at the fast corner.
     - high
     - Compensation cap across the upper divider; loop delay and hysteresis budgeted.
     - ripple row (top_reg) at every corner; divider bench tap lag
   * - F3
     - The trim found a static trip point instead of the threshold that sets the regulated mean.
     - high
     - Each trial starts from the run state, set by a preset three codes above the trial code.
       The search truncates; the datasheet says so (P2).
     - trim bench, rows vout_trimmed and vout_trimmed_mismatch
   * - F4
     - An sg13_lv header leaked too much in shutdown.
     - high
     - sg13_hv header with a cap_cmim reservoir; the gated rail is pulled down in shutdown.
     - shutdown bench, row shutdown_current
   * - F5
     - The trim span missed 8 % by construction.
     - medium
     - 16 steps below nominal and 15 above.
     - divider bench, rows trim_span_low and trim_span_high
   * - F6
     - The rail woke with its trim path unpowered.
     - high
     - The code select runs on VIN.
     - startup, shutdown and stress benches start from shutdown with the logic domain off
   * - F7
     - The comparator headroom did not measure saturation.
     - medium
     - The comp bench prints the least VDS - VDSAT of the tail and the input pair.
     - row comp_headroom
   * - F8
     - The model evaluated efficiency at the wrong operating point.
     - medium
     - model/ evaluates the paper's relations at the burst current I(VOUT), with duty
       D = I_load / I(VOUT); the model bench takes RPMP, VMAX, alpha T and alpha B from a pump
       run at the same corner. Model against the whole rail at 20 uA: 6.0 / 12.1 / 2.5 % at
       typ / slow / fast (model bench runs, pump core extracted).
     - row model_efficiency; tests/test_model.py
   * - F9
     - CI did not fit in 30 minutes.
     - medium
     - One run per figure set; short windows; see P1.
     - .ci/run prints its own time; README
   * - R2-1
     - A second wake soon after shutdown finds the pump capacitors still charged; the last
       switch then sees about 3.8 V at fast against its 3.3 V rating.
     - high
     - Diode-connected sg13_hv bleeds in switched wells from n2, n3 and n4 to VOUT, which the
       divider discharges in shutdown. The stress bench's second wake comes 2 us after
       shutdown, the harder case. The case that remained at fast is closed by returning vb2 to
       VIN in shutdown (RV4).
     - stress bench, row hv_rating
   * - R2-2
     - The boost clocks swing only VIN, so the switches get far less than 1.5 V of gate drive;
       the pump misses the start-up current at slow, -20 C.
     - high
     - Doubled boost supply; see RV2.
     - own row pump_current (signoff/ar_pump.toml), startup row
   * - R2-3
     - Nothing defined what unburned trim pins read, so an untrimmed part could regulate above
       the 3.3 V rating.
     - high
     - Unburned pins read 0 (code 0, the lowest VOUT) through half keepers in ar_divider.
     - own row unburned_code; stress bench at code 16
   * - P1
     - CI can't fit once every whole-circuit run takes a 0.1 ns step (about 1,300 CPU minutes,
       the 402 us shutdown bench alone 900).
     - high
     - The gated clock rail and the pump's upper nodes are pulled down in shutdown, so the
       shutdown bench settles in microseconds and runs 13 us; the stress bench runs 12 us with
       its second wake 2 us after shutdown; the trim search ends each preset once cmp reads run
       and stops at done (about 9 us instead of 21.7 us). The search too needs the 0.1 ns step
       (at 5 ns to 0.5 ns it stopped at the wake). The CPU budget is followed in RV6 and Q3.
     - CI time printed by .ci/run and recorded in the README
   * - P2
     - The trim logic's bench could never pass against a "rounded" expectation: the RTL
       truncates, and a part that needs code 30 is trimmed to 31.
     - medium
     - The datasheet says that the search truncates, and the logic's bench checks the truncated
       code. The top-code window (11 of 416 cases) is closed by the memory-free comparator in
       test mode (RV7).
     - row trim_logic_bench (trim_rtl bench, top_code_misses printed)
   * - P3
     - A 2 VIN boost swing on the 1.0 pF boost caps breaks the hv rating at a wake at fast
       (3.56 V VSG) and the efficiency row (about 24 pJ a cycle).
     - high
     - Boost caps cut to 0.43 pF (sum 2.2 pF, coupling about 0.7); the discharge paths are
       referred to VOUT, not to ground.
     - hv_rating at every corner with start-up and a second wake; efficiency row
   * - P4
     - The model left out the dominant loss, the boost and clock drivers.
     - medium
     - The model adds the drivers' energy per cycle, measured as the pump run's input beyond the
       paper's terms (6.6 / 4.5 / 8.8 pJ at typ / slow / fast), scaled by D, and the static
       currents of the comparator, divider and drivers at rest.
     - row model_efficiency
   * - P5
     - A reversed pump cap can't be caught; a patch to the drawn pump's netlist alone is
       caught by LVS only.
     - medium
     - Two circuit faults: the boost phases swapped in ar_clkdrv, which stays schematic, and
       the second pump capacitor at a quarter of its area in the cell and in the layout drawn
       from it, so LVS still matches; it moves RPMP, and the pump current at slow falls to
       27.2 uA against 35 uA (bench run by hand on the patched copy).
     - faults check of signoff/ar_pump.toml (pump_current)
   * - RV1
     - Whole-circuit transients stopped with "timestep too small" at slow and fast, so no row
       had a figure there.
     - high
     - A 0.1 ns largest step on every whole-circuit transient with the pump running, the stress
       command and the trim regulation included; the trim search, with the pump stopped, runs at
       0.5 ns with a breakpoint train over its wake, and a trim regulation that still stops is
       run again at 0.07 ns, then 0.05 ns. Ripple at typical: 56.96 mV at 0.1 ns, 56.91 mV at
       0.05 ns. The trim regulation pauses ngspice at each edge of cmp, so each of its windows
       closes with its own limit cycle, however long.
     - every whole-circuit row at every corner; the trim bench's eleven runs (trim bench run of
       2026-12-25, 03:10: all gave figures, one regulation run again at 0.07 ns)
   * - RV2
     - The pump is too weak at slow: 12.2 uA into 3.0 V, VSG 0.75 V through the window.
     - high
     - Boost phases swing a doubled supply vb2 from an sg13_hv cross-coupled doubler. The
       pump gives 48.9 uA at slow. The plan's 1.5 V VSG is still not reached (1.14 V at the
       start of the window): the keeper stops about 0.9 V short of its reset level. Listed
       with three recorded attempts.
     - own row pump_current at every corner on the extracted core; startup row;
       pending pump_gate_drive
   * - RV3
     - Switching loss is mostly boost drive (5.9 of 6.9 pJ a cycle at slow); a bigger swing on
       the same caps would cost the efficiency row.
     - high
     - Boost caps 0.43 pF instead of 1.0 pF with the doubled swing.
     - efficiency row at every corner on the extracted core
   * - RV4
     - Ratings at typical: sg13_hv 3.45 V (level shifter), sg13_lv 2.10 V (comparator tail);
       a second wake and the doubled boost add cases.
     - high
     - Level shifter: nmos keepers hold each cross-coupled gate while the other side falls
       (3.10 V at typical). Comparator: the tail node, lifted at each wake by the tail's channel
       charge, not by the tap, is held to its foot by a mos capacitor (1.49 V lv at typical).
       Pump nodes bled to VOUT in shutdown, and vb2 returned to VIN in shutdown, so a second
       wake starts with boosts as weak as the first: 3.15 V at fast, down from 3.37 V across
       pump switch s3 (notes on the second wake at fast). It raised the shutdown current at fast
       from 8.3 to 67.8 nA, within the row's 100 nA but over the 20 nA stretch (notes on the
       shutdown leak).
     - stress bench at every corner: hv_rating, cmim_rating, own row lv_rating
   * - RV5
     - The review table stood in two places, in two document folders.
     - low
     - One table (this file) and one folder, doc/.
     - this file
   * - GD1
     - The doubler sags at slow and cold: its sg13_hv nmos, source at VIN and bulk at ground,
       has about 1 V of gate drive, so the flying nodes bottom out near 0.6 V and vb2 reaches
       only about 1.7 V under load.
     - high
     - Flying caps 6 pF and doubler nmos 40 um; vb2 still sags to 1.64 V in a burst at slow.
       The pump current holds (48.9 uA); the VSG figure does not (RV2).
     - pump bench vb2min; own row pump_current
   * - GD2
     - The energy estimate left out the charge that each gate, its boost cap and the keeper
       move as the gate follows its upper node every cycle.
     - medium
     - Counted by measurement: the efficiency row is simulated with every driver in place.
     - efficiency row
   * - GD3
     - vb2, and so the b rest level, is undefined at power-up (about 0.24 V).
     - medium
     - A diode-connected sg13_hv pmos holds vb2 within a threshold of VIN until the doubler
       runs, and with en = 0 an sg13_hv pmos, its gate on a small level shifter in the vb2
       domain, ties vb2 to VIN.
     - stress and startup benches from a VIN ramp with en low
   * - GD4
     - In shutdown both doubler plates fall, vb2 decays, and b can pull a gate below its well
       for a short time.
     - low
     - The gate resistor returns each gate to its well within about 0.6 us, and vb2 is now tied
       to VIN in shutdown (RV4), so it no longer decays; the stress bench covers the ratings
       through shutdown. VSG at rest in shutdown is not a row.
     - stress bench
   * - TL1
     - Found by the logic's bench: a preset to code 31 that ended three cycles after cmp read
       run left the slow part of that large step on the tap, so the next trial could start
       above its threshold, and the hysteresis held stop: twelve codes came out one high.
     - medium
     - Each trial follows a preset three codes above it, preset and trial each held 20 cycles
       (notes on the trim preset overshoot).
     - row trim_logic_bench (trim_rtl); trim bench
   * - HY1
     - Found by the trim bench: in the whole rail's mismatch sample 8 the comparator switched at
       tap voltages 19 mV apart (1.1 mV at typical without mismatch), so its limit cycle took
       1.66 us at 10 uA with 139 mV peak to peak. The hysteresis was a ratio of currents in small
       cross-coupled load devices, whose mismatch exceeded that ratio.
     - high
     - Closed. The cross-coupled loads are gone: a current of four bias units in series (1/20 of
       the five-unit tail) sinks from one diode load while cmp is high or test is high, with the
       input pair (8 um / 0.4 um) in weak inversion, so h = 2 (1/20) n U_T at the input
       (notes on the hysteresis spread). Hysteresis at VOUT over codes 0, 16 and 31: 11.9 to
       21.3 mV over the corners, 12.8 to 19.5 mV over the 8 samples; the trimmed cycle's peak
       to peak 24.9 to 46.5 mV in samples 2 to 8 (CI run). Sample 1's window is a chatter, not
       a cycle (HY2).
     - own rows comp_hysteresis_low, comp_hysteresis_high and their mismatch rows (comp bench at
       every corner and in 8 samples); own row ripple_mismatch (trim bench, 8 samples)
   * - RV6
     - CI's CPU: a .ci/run took 7,034 s on the review machine, and the README's run times add
       up to about 22,700 CPU s in signoff/adaptrail.toml alone, so a 2-core machine would need
       about three hours.
     - high
     - The benches end as soon as their figures are known (windows closed at cmp edges, start-up
       once settled, stress 0.5 us after its second wake), the trim bench starts its decks from
       their operating points and regulates its two codes side by side, the shutdown bench
       steps at 0.2 ns, the pump bench runs on KLU (notes on CI's CPU budget, with what was
       dropped). The CI run took 15,436 CPU s and 2259 s: both budgets still missed, listed in
       signoff/pending (ci_cpu).
     - .ci/run prints its wall time and summed CPU; the README's table of each bench's CPU
   * - RV7
     - 11 of 416 cases of the logic bench were trimmed one code high, since code 31 could not
       set the run state where VOUT lay within the hysteresis below its threshold.
     - medium
     - Closed: the comparator keeps no memory while test = 1 (its hysteresis current held in the
       run-state position), the logic bench's comparator model follows it, and the preset three
       codes above each trial stays: failures 0, top_code_misses 0 of 416 cases.
     - row trim_logic_bench (trim_rtl); own row comp_test_memory (comp bench)
   * - RV8
     - tests/test_trim_rtl.py applied the planted logic fault and asserted that the bench then
       failed, which repeats the sign-off's own faults check.
     - medium
     - That test is gone; the tests of the bench's own behaviour stay.
     - tests/test_trim_rtl.py
   * - Q2
     - Without the run-state preset the search keeps bits that it should drop: a step from code
       16 to 24 leaves 1.43 mV at the tap at the decision.
     - medium
     - The preset three codes above each trial stays; the memory-free comparator in test mode
       closes the top-code window alone.
     - row trim_logic_bench: failures 0, top_code_misses 0
   * - Q3
     - The CI budget was already missed, and the second plan adds about half again.
     - high
     - Each bench's CPU measured and cut as RV6 and RV11; no row, corner or sample dropped. The
       budget is still missed before the second level and soft-start are added (23,364 CPU s in
       the CI run of 2026-12-27 04:13; about 24,000 CPU s from each bench's CPU at typical):
       open, signoff/pending ci_cpu.
     - .ci/run's printed wall and CPU; the README's table of each bench's CPU
   * - Q4
     - The hysteresis budget is missed by its own formula: h follows the code (-8.7 % to
       +9.7 % at VOUT), the absolute temperature (about +-17 %) and, with the pair near an
       inversion coefficient of 2, the bias spread.
     - high
     - The pair in weak inversion (w/l 20) with i_h a fixed share of the tail from the same
       bias units; the delay at 2 mV overdrive 12.0 to 24.5 ns over the corners
       (30 ns budget). The largest hysteresis (fast, code 31)
       lies in the ripple figures, which the corners' ripple row and ripple_mismatch hold.
     - comp bench: hysteresis at codes 0, 16 and 31 at every corner and in 8 samples, own row
       comp_delay; crossings study (doc/crossings.md)
   * - HY2
     - Found by the trim bench in the CI run of 2026-12-25 14:04: in mismatch sample 1 cmp
       falls about 20 ns after each rise at a burst's start, while the tap falls, and rises again
       about 10 ns later, so its trimmed window closed after 32 ns with 3.6 mV peak to peak.
     - medium
     - Closed with RV9: the cause was the comparator's own edge, neither the mos cap on the
       stack's node h3 nor the supply (copies of the deck). With the steered hysteresis current
       every sample's trimmed window holds whole limit cycles: 29.4 to 50.0 mV peak to peak,
       cmp's shortest gap at least 203.3 ns (CI run).
     - own rows ripple_mismatch and cmp_min_gap_mismatch (trim bench, 8 samples)
   * - RV9
     - The comparator decides twice. Its hysteresis current, switched at the foot of its stack,
       reaches node a about 50 ns after the edge that should set it, and the edge kicks nb, so
       the tail and both loads step together. Review: VOUT falling at 0.1 V/us to 2.94 V and
       held, out rose, fell 8 to 14 ns later and rose again in samples 1 and 2 at typical; 7 of
       8 samples at fast decided two or three times at the rail's rate. Bench runs of
       2026-12-25 on the landed comparator: cmp's shortest low time 9.1 ns (top_reg) and 11.4
       ns (efficiency bench) at fast and 22.6 ns (efficiency bench) at typical; in the CI run of
       2026-12-25 21:24 the trim bench's regulations gave 10.8 ns at fast and 14.7 ns in sample
       1, against at least 144 ns for whole cycles; comp_edge 3 edges at fast, nominal and in 7
       of 8 samples.
     - high
     - Closed. The hysteresis current (seven bias units in series, 1/35 of the tail) always flows
       and is steered between a and b by a switch pair, so no node of its stack moves at a
       decision and nb is not kicked; 0.3 fF of wire beside each switch's other phase cancels the
       switches' gate kick, a mos cap holds hd through the break, and hd is tied to vin in
       shutdown (notes on the chatter at a burst's start). CI run: one edge at every crossing,
       nominal at the three corners and in all 24 samples (8 at each corner); cmp's shortest gap
       at least 101.0 ns (efficiency bench, fast) over every whole-rail window. The comparator
       bench and comp_edge ramp through the thresholds at a 2 ns step and take their operating
       points in test mode where they can, since the steered comparator regenerates at its edge
       (notes on the steered comparator's stops).
     - own rows comp_single_edge and comp_single_edge_mismatch (comp_edge, every corner, 8
       samples at each), cmp_min_gap (top_reg), cmp_min_gap_eff, cmp_min_gap_trim and
       cmp_min_gap_mismatch (trim bench)
   * - RV10
     - CI's wall was set by the order of the rows: the sign-off starts runs eight at a time in
       the rows' order, and the stress runs started 30 minutes in.
     - medium
     - Closed: the locked rows now stand longest run first, and the project's copy equals the
       lock.
     - .ci/run's printed wall time; signoff lock
   * - RV11
     - CI's CPU stays over budget: 15,483 CPU s in the review's clean-clone run against 14,400.
     - medium
     - Open. The CI run of 2026-12-26 00:53 took 23,705 CPU s and 3042 s: comp_edge's 27 runs,
       the comparator bench's 2 ns ramps and trim regulation decks woken from VIN = 0 cost more
       than the 0.2 ns step saved on startup, eff and the trim regulations; top_reg and stress
       stopped at 0.2 ns in CI and stay at 0.1 ns. Round 5 (notes on CI's CPU budget): each
       bench's CPU measured at typical; the trim regulations start in the comparator's run state
       (no deck woke at the corners, 2 of 22 over the samples), comp_edge's tails creep half as
       far (67 against 88 CPU s), the level-shifter bench takes a 1 ns largest step (6 against
       173 s); a head start for top_reg and eff was measured and dropped (the efficiency bench
       has since taken it, RV13). The CI run of 2026-12-27 04:13 took 23,364 CPU s and 3047 s;
       the runs that every row, corner and sample needs sum to about 24,000 CPU s at typical, so
       the budget stays missed.
     - .ci/run's printed CPU; signoff/pending ci_cpu; the README's table of each bench's runs
   * - RV12
     - A sleep of tens of milliseconds at fast, 85 C: each boost latch, both inputs low, drifts
       on leakage to a conducting state; 1.29 uA.
     - high
     - An sg13_hv NMOS on enb holds yb low.
     - own row shutdown_current_sleep
   * - RV13
     - The efficiency windows lay in the settling after a wake: at slow 37.6 % against a settled
       30.7 %.
     - low
     - The efficiency bench and the model's rail run start from their operating point, windows
       after 2 us.
     - efficiency, model_efficiency
   * - Q1
     - A soft-start at half the natural peak leaves no room for the 10 us start-up, and a
       half-rate clock fails both rows.
     - high
     - Open: the soft-start is not built yet. The plan takes its limit from the start-up budget
       (500 uA averaged over a clock cycle, acting only while VOUT is low).
     - none yet (rows startup and the plan's inrush_peak, when built)
   * - Q5
     - A soft-start disarmed at the first cmp fall leaves later rises unlimited.
     - medium
     - Open: the soft-start is not built yet. The plan arms it at every en rise and every change
       of the level pin from 1 to 0, and releases it at the next fall of cmp.
     - none yet (stress bench and the plan's level bench, when built)

