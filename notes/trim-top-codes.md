# Trim search reads the top codes as 31

## Failure

A scratch Icarus bench of rtl/ar_trim.sv swept the forced VOUT across all 32 upper thresholds of a
stand-in comparator (LSB 11.7 mV, hysteresis 20 mV). Every code came out right except where VOUT
lay less than the hysteresis below V_H(31). There the search returned 31 where 29 or 30 was right.

## Cause

Each trial starts from code 31 so that the comparator is in its run state. Code 31 sets the run
state only when VOUT is below its lower threshold, V_H(31) - h. Closer to V_H(31) the comparator keeps
its last state, which is stop (at the reset code 16 its threshold lies far below VOUT). Every trial
then reads stop, every bit is kept, and the result is 31.

## Fix

The logic cannot reach a code above 31, so it has no fix of its own. With h at most 20 mV at VOUT
and a step of at least 0.56% (about 17 mV), the window covers the whole of code 30 and a few mV of
code 29, so a part that needs code 30 is trimmed one step high. Only parts at the top of the trim
span (untrimmed about 8% low) are affected. A preset that forces the comparator into its run state
in test mode (the tap pulled low for the preset step, or the hysteresis removed while test = 1)
would remove the window. A self-checking bench of the logic keeps this case as a listed miss.

## Closed by the comparator's test input

While test = 1 the comparator holds its hysteresis current in the run-state position, so it trips
at the upper threshold both ways and keeps no state. Any code whose V_H lies above VOUT reads run,
code 31 included, and the trial at code 30 meets its own threshold. The logic is unchanged; the
preset three codes above each trial stays for the settling of the tap. The logic's bench models
the comparator memory-free in test mode, and the test-mode tap offset as a parameter
(TEST_OFFSET, 0.53 % as the divider bench measures it) that the expected code follows: failures 0, top_code_misses 0 (11
before), near_threshold 52 (the same cases as before), 416 cases. With the comparator's memory
kept in test mode the same bench still returns the 11.
