# The trim bench spent half of CI's CPU

## Failure

Eleven trim runs (three corners, eight mismatch samples) took about 10,300 CPU s of a sign-off
that needs to fit 14,400 CPU s in all. At typical one run took 934 CPU s: 480 s for the search
(10.2 us simulated) and 440 s for the regulation (4.4 us at the 0.1 ns step).

## Cause

- The search woke the rail from a VIN ramp, and a breakpoint train every 50 ps over the wake
  (0.29 to 0.6 us) held the step short there. ngspice cuts the step to a tenth of the spacing after
  each breakpoint, so the train made about 25,000 of the first 35,000 time points (a 3 us copy of
  the search deck with `rusage all`: 77,000 Newton iterations, 224 of its 274 s in loading the
  devices).
- After the wake the search's step was set by the clock pins' edges, not by the 0.5 ns largest
  step: at 2 ns the same search took 406 s against 480 s.
- The regulation woke the rail a second time, and the tap then needed about 1.5 us to settle
  (the divider's 0.6 us time constant), so its first window started at 2 us; code 16 followed the
  trimmed cycle after another 1 us of settling.

## Fix

- Every deck starts from its operating point with VIN, en and the tester up, so the divider is
  settled at t = 0 and there is no wake and no train. The search then runs at a 2 ns largest step
  (173 s against about 280 s at 0.5 ns from the same start, same code and sar levels), and is run
  again at 0.5 ns if it stops.
- The found code and code 16 are regulated in two decks side by side, each from its own operating
  point. The tester starts 100 mV above the threshold that the search implies (with cmp high and
  the clock pins static that operating point did not converge), steps to 50 mV below it, and holds
  VOUT there, with the pump running against it, until the relay opens at 0.2 us. The window is the
  first whole cycle from the first rise of cmp after 0.25 us. A run in which cmp was low as the
  relay opened fails, since its pump stages would start the window uncharged.
- With KLU these operating points met a singular matrix in their gmin steps (the clock driver's
  header at typical); the regulation decks select Sparse, which converged at once to the same point.

At typical the run now takes about 350 to 440 CPU s: 173 s of search and 265 s for the two
regulations (1.2 us simulated each, side by side).

## Later: operating points not found cleanly

The first sign-off run of this bench failed in six of eleven runs. The whole rail's operating
point at full bias is not always found cleanly: in four searches (KLU) and two regulations
(Sparse) ngspice met singular matrices or failed its gmin and source stepping, and fell back to a
transient operating point, which once failed outright (sample 1, code 16). Each deck is now run
first for 1 ns (the same operating point); where that log shows any such line, the deck wakes from
VIN = 0 instead, as the bench did before (ramps, a breakpoint train over the search's wake, the
window after the tap has settled). Such a run costs more (sample 5: 790 CPU s, sample 8: 567 s,
each with its search woken). The run prints how many of its three decks woke (wakes). After a
wake the regulation's window starts bursts later, so the check of cmp at the relay's opening holds
only for a deck started from its operating point.

A window from the first fall of cmp, which saves about 0.3 us, was tried and dropped: the first
burst after the relay opens starts from the tester's level and overshoots further (64.7 mV peak to
peak against 50.1 mV in the next cycle, typical, earlier comparator).

Single cycles are not alike: with the relay opening at 0.3 us and at 0.2 us the windows gave means
of 3.0073 and 2.9995 V and 50.1 and 35.8 mV peak to peak (typical, earlier comparator), since each
burst holds whole clock cycles. The figures of one cycle carry that spread.

## Later: regulation from the run state, over two cycles

With the steered comparator (notes on the model bench's comparator operating points) the
regulation decks' operating point in the comparator's stop state (the tester 0.1 V above the
threshold) was not found cleanly: at typical both decks failed true gmin stepping, source stepping
and the transient operating point, so each woke from VIN = 0, as in ten of the eleven runs of the
CI run of 2026-12-26 00:53. Copies of the typical deck's operating point converged at once with
test high, and with the tester 50 mV below the threshold (the run state, cmp high). So each
regulation now starts there: the tester holds VOUT 50 mV under the expected threshold from the
operating point until the relay opens at 0.2 us, and the pump runs against it for four clock
cycles. The probes of all six regulation decks at the three corners converged cleanly (wakes 0).

A waking deck's window started at 2 us, and its means read higher than from the operating point:
at typical the first whole cycle gave 2.9984 V after a wake and 2.9880 V from the run state (code
17), at slow 3.0334 V (CI run) and 3.0163 V. A 5 us copy of each run-state deck showed why one cycle
is a weak figure: the bursts hold whole clock cycles, and at typical the limit cycle alternates
between a short cycle (0.27 to 0.30 us, 26 to 28 mV peak to peak, means 2.985 to 2.988 V) and a
long one (0.52 to 0.55 us, 46 to 48 mV, means 2.992 to 2.997 V); its mean over the ten cycles
from 0.62 to 4.88 us was 2.9922 V. At slow the cycles are alike (3.010 to 3.016 V, 3.0141 V over
the six from 0.86 to 4.74 us). The window is now two whole cycles, from the first rise of cmp
after 0.25 us to the third, and its low time is the shorter of the two cycles'.

Bench runs of 2026-12-26 (one corner each, up to seven other ngspice runs on the machine):

| corner | before (wake, one cycle) | run state, one cycle | run state, two cycles |
|---|---|---|---|
| typical | 2.9984 V, -0.658 %, 25.7 mV, 634 CPU s | 2.9880 V, -1.009 %, 28.2 mV, 431 s | 2.9938 V, -0.809 %, 48.1 mV, 559 s |
| slow | 3.0334 V, +0.60 % (CI run) | 3.0163 V, -0.029 %, 53.7 mV, 522 s | 3.0157 V, -0.040 %, 54.1 mV, 696 s |
| fast | 2.9900 V, -1.47 % (CI run) | 2.9890 V, -1.481 %, 30.9 mV, 531 s | 2.9903 V, -1.515 %, 33.4 mV, 622 s |

(trimmed mean, untrimmed error at code 16, trimmed peak to peak, CPU of the run). At fast one
regulation stopped at 0.2 ns in both runs and ran again at 0.1 ns. The second cycle costs about as
much CPU as the wakes saved; the trimmed means now lie -0.21 %, +0.52 % and -0.32 % from 3.00 V.

Started from their operating point the same way, top_reg and eff gave other figures than after a
wake (eff 26.9 against 28.6 %), but not because the rail's state differed: over two whole cycles at
the end of each run the two starts gave the same VIN current and VOUT within 1.4 % and 0.6 mV
(notes on CI's CPU budget, round 5). Their windows of about 2 us held a different mix of short and
long cycles, which is why this bench's window now holds two whole cycles.

In the CI run of 2026-12-26 14:12 (clean clone of 2ed68ac) the corners gave the figures above, and
the samples 2.991 to 3.014 V (-0.30 % to +0.45 %), 29.4 to 50.1 mV peak to peak; 2 of the 22
regulation decks woke (code 16 in samples 5 and 8), and the search decks of samples 1 and 5.
