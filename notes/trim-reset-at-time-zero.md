# Trim logic outputs unknown before the first clock edge

## Failure

The first scratch Icarus bench declared `logic rst_n = 0` and read `sar` 10 ns later, before any
clock edge. It read `sar = xxxxx`.

## Cause

A variable initialised in its declaration takes its value without an event, so the asynchronous
reset (`negedge rst_n`) never fired. The flip-flops stayed unknown until the first rising clock edge
found rst_n low.

## Fix

A reset test must drive rst_n low after time zero (from x or 1), which is an edge. The logic is
unchanged. d_cosim is not affected, because its Icarus interface drives every input from x to 0
when the simulation starts: the stand-in run showed the reset code 16 on sar within 0.1 us.
