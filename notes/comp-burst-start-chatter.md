# The comparator chatters at the start of a burst in one trim sample

## Failure

In the CI run of 2026-12-25 14:04 the trim bench's mismatch sample 1 gave a trimmed window of
32 ns with 3.6 mV peak to peak (ripple_mismatch, met, but not on a limit cycle). Its regulation deck,
run again by hand with the tap saved, shows the same at each burst's start: cmp rises at the lower
threshold (VOUT 3.005 V), falls about 20 ns later with VOUT at 3.003 V and the tap 0.1 to 0.3 mV
lower than at the rise, rises again about 10 ns later, and the burst then runs on to about 3.026 V.
The other ten trim runs and the corners' top_reg, eff and startup runs gave whole cycles of 0.21 to
0.5 us.

## Cause

Not established. The tap does not cross a threshold: the comparator turns against its input, so
something at the burst's start reaches its inner nodes. The suspects are the clock driver's supply
current as the pump starts (the comparator's loads and gain stage return to VIN) and the
hysteresis current's own switching transient into node a. With the mos cap on the stack's inner
node h3 made minimal (0.15 um by 0.13 um, same draw) the deck gave the same 31 ns window, so that
cap is not the cause.

## Fix

None yet; listed in signoff/pending (comp_burst_chatter). What would show the cause: the same deck
with the comparator's vin from a separate source, and with its hysteresis switch driven from a
delayed copy of out.
