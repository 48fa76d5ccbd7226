Design review: cases that held
==============================

Cases from the second review of the plan ("Cases from a second review of the plan") that held
for the plan, in the project's own words, with what was done about each. The project's whole
review table, with the first review's findings F1 to F9, is docs/review.md.

.. list-table::
   :header-rows: 1

   * - case
     - what holds
     - state
     - shown by
   * - R2-1 second wake
     - In shutdown the pump switches are held off and the pump capacitors keep their charge
       for milliseconds while VOUT is discharged to 0. A wake soon after puts the charged inner
       nodes, lifted by a clock edge, across a last switch whose drain is near 0: about 3.8 V
       at fast against the 3.3 V rating.
     - still open, listed (signoff/pending: second_wake_discharge)
     - The stress bench wakes a second time 20 us after shutdown. Discharging the inner nodes
       in shutdown, through devices within their rating while the pump runs, is not built.
   * - R2-2 gate drive
     - The boost clocks come from VIN-domain inverters, so a transfer switch gets at most VIN
       of source-gate drive, less after capacitive division, not the 1.5 V the plan assumed.
       At slow, -20 C, VIN 1.08 V the pump gives far less than the start-up budget.
     - still open, listed (signoff/pending: pump_gate_drive, and the startup row at slow)
     - Pump bench at slow_1p08V_m20C with VOUT held at 3.0 V: 14 to 16 uA against 35 uA
       (schematic). The sg13_hv clock doubler for the boost capacitors is not built.
   * - R2-3 unburned trim code
     - Nothing defined what the trim pins read before the fuses are burned; code 31 at fast
       would regulate near 3.28 V and overshoot past 3.3 V.
     - fixed
     - ar_divider holds each open trim pin at 0 with a half keeper (code 0, the lowest VOUT,
       no static current at any code). Own row unburned_code (divider bench: open pins after
       a VIN ramp regulate at the code-0 ratio, at most -8% from nominal). The stress bench runs
       at code 16, above the unburned code; the datasheet's tester procedure applies a code
       above 16 only to a part whose trim search returned it.
