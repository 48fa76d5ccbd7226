# A breakpoint train costs more than the 0.1 ns step it replaces

## Failure

The shutdown and start-up benches spend most of their CPU at the 0.1 ns largest step where little
switches: VIN ramping with en low, and the shutdown current's settling. The plan was a 0.5 ns
largest step with a train of breakpoints, on a source of its own, over the spans that switch, as
the trim search holds its wake. On the start-up deck at typical (VIN 1.08 V, first 2.5 us, pump
running from 1 us), with a train every 0.25 ns from 1 us:

| run | points a ns, en low | points a ns, pump running | largest step, pump running | CPU s |
|---|---|---|---|---|
| 0.1 ns largest step | 10.2 | 10.7 | 100 ps | 261 |
| 0.5 ns, train every 0.25 ns from 1 us | 2.3 | 18.8 | 133 ps | 315 |

VOUT at 2.5 us: 1.28588 V and 1.28551 V.

## Cause

At the 0.1 ns step 86 to 96 % of the steps are the largest one: the step, not the circuit's
activity, sets the cost. ngspice cuts the first step after every breakpoint to a tenth of the
shorter of the step before and the gap to the next breakpoint, and lets it double from there, so a
train of spacing s costs four or five points a spacing, and its largest step is about s/2. A
train that holds the step under 0.1 ns costs about twice the points of a 0.1 ns largest step over
its span, which pays only where the train covers a small share of the run (the trim search's
0.3 us wake in 10 us). In the shutdown bench the pump runs over 3 us of 13, and the gated rail
falls for about a microsecond more: a 0.2 ns train over them and 0.5 ns elsewhere comes to only a
few percent fewer points than the 0.1 ns step throughout.

A pulse source as the train needs pw above zero: with pw = 0 ngspice set no breakpoints after its
first period.

## Fix

Dropped. The shutdown bench takes a 0.2 ns largest step over its whole run instead (its figure is
a leakage averaged 7 us after the shutdown); the other whole-rail benches keep 0.1 ns.
