# d_cosim hangs on a missing Icarus design

## Failure

A scratch deck with the trim logic through d_cosim (`simulation="ivlng"`) was run from a folder
other than the one that held `ar_trim.vvp`. ngspice printed only two warnings, "mismatched
XSPICE/co-simulator input counts: 4/0" and "output counts: 6/0", ran on with every output of the
trim logic at 0, and exited 0. Run again with `scripts/spicerun.py`, the same deck printed
"ar_trim.vvp: Unable to open input file" and then hung at no CPU load until it was stopped.

## Cause

d_cosim hands its `sim_args` file name to libvvp, which opens it relative to ngspice's working
folder. The deck's own folder and ngspice's sourcepath play no part. When the file is missing, the
Icarus side ends before it reports its ports, and d_cosim either carries on with no ports or waits
for a simulation that never runs.

## Fix

The trim bench compiles the design into its run folder
(`iverilog -g2012 -s ar_trim -o "$SIGNOFF_DIR/ar_trim.vvp" rtl/ar_trim.sv`) and runs ngspice there.
`spicerun.run` reads the `sim_args` file of every ivlng model in the deck and its included files, and
refuses to start ngspice when one is missing. Its error patterns also treat the mismatched-count
warning as an error.
