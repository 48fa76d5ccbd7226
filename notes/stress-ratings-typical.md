# Stress bench at typical exceeds two ratings

## Failure

The stress bench at typ_1p20V_27C (schematic: VIN ramp with en low, wake at 1 us, driver
toggling, shutdown at 10 us, second wake at 30 us) gave:

| figure | value | limit | worst device |
|---|---|---|---|
| hv_max_v | 3.45 V | 3.3 V | ar_lvlshift xp1 gate to source (and xp2 drain to source) |
| lv_max_v | 2.10 V | 1.65 V (own row) | ar_comp xmt1 drain to bulk (tail node) |
| cmim_max_v | 3.07 V | 15 V | the VOUT decap |

The last pump switch (xs4) reaches 3.25 V, within its rating but close to it.

## Cause

Not analysed yet. With VOUT at most 3.07 V, 3.45 V across xp1 means its gate node y swings
about 0.4 V below ground, so a fast edge couples y below ground through the cross-coupled pair.
The comparator's tail node can only reach 2.1 V through its input pair, so a comparator input
(the divider tap, which is coupled to VOUT by its compensation cap while the mux is off) is
lifted far above the tap's working range, most likely at shutdown or at the second wake.

## Fix

Open: both rows stand in signoff/pending with these figures.
