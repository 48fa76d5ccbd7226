Design review
=============

The plan was reviewed twice before the circuits were drawn. The table keeps each failing case
that held, its severity, the fix or the reason for none, and the bench, row or test that covers
it. docs/review.md follows the same cases with their present state in more detail.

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
     - b1n and b2n are active low and rest high; each switch gate has a keeper to its own well.
     - top_reg reverse_ua (own row reverse_current); stress bench from a VIN ramp with en low
   * - F2
     - The ripple budget broke at the fast corner.
     - high
     - Compensation cap across the upper divider; the ripple row is held at every corner.
     - ripple row (top_reg), divider bench tap lag
   * - F3
     - The trim found a static trip point instead of the threshold that sets the regulated mean.
     - high
     - Each trial starts from code 31 (run state); the result is rounded.
     - trim bench, rows vout_trimmed and vout_trimmed_mismatch
   * - F4
     - An sg13_lv header leaked too much in shutdown.
     - high
     - sg13_hv header with a cap_cmim reservoir.
     - shutdown bench, row shutdown_current
   * - F5
     - The trim span missed 8% by construction.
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
     - Not built yet: the model evaluates at the burst current with the measured duty.
     - row model_efficiency (pending with the model)
   * - F9
     - CI did not fit in 30 minutes.
     - medium
     - One run per figure set; the trim bench continues from the forced state.
     - .ci/run prints its own time
   * - R2-1
     - A second wake soon after shutdown finds the pump capacitors still charged; the last
       switch then sees about 3.8 V at fast against its 3.3 V rating.
     - high
     - Not fixed yet: the inner nodes are not discharged in shutdown. The stress bench wakes a
       second time 20 us after shutdown.
     - stress bench, row hv_rating; pending key second_wake_discharge
   * - R2-2
     - The boost clocks swing only VIN, so the switches get far less than the 1.5 V of gate drive
       that the pump sizing assumed; the pump misses the start-up current at slow, -20 C.
     - high
     - Not fixed yet: an sg13_hv clock doubler for the boost caps is not built.
     - pump bench at slow_1p08V_m20C, startup row; pending key pump_gate_drive
   * - R2-3
     - Nothing defined what unburned trim pins read, so an untrimmed part could regulate above
       the 3.3 V rating.
     - high
     - Unburned pins read 0 (code 0, the lowest VOUT) through half keepers in ar_divider; the
       datasheet applies a code above 16 only where the search returned it.
     - divider bench, own row unburned_code; stress bench at code 16
