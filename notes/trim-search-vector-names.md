# Trim bench read the search result from the wrong vectors

## Failure

The trim bench's search file held a table of every time point instead of `name = value` lines,
and the script refused it (it requires one value per name).

## Cause

The search result was printed as `trim_done`, which is also the name of the trim logic's digital
output node in the co-simulation. ngspice printed that node's event vector, so the print became a
table. Indexing the last point of a vector (`v(x)[k]`) also left a time scale on the result.

## Fix

The values are taken with `meas ... find ... at=` 0.1 us before the end of the search and printed
under names that no node uses (`search_done`).
