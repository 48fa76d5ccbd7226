# Crossings of the specification's ranges

The sign-off corners pair slow process with cold and low supply, and fast process with hot and high
supply. The crossings below pair them the other ways, and set the passives against the
transistors at typical. Each block's shortest bench ran once at each crossing in the study
configuration study/crossings.toml (`make crossings`, outside CI): the pump bench for ar_clkdrv
and ar_pump, and the divider, comp and lvlshift benches. The pump is its extracted core (drawn by
layout/ar_pump.py, capacitance only); the other blocks are schematics with their estimated wire
loads. Run of 2026-12-24, `signoff run study/crossings.toml -j 4`: SIGNOFF PASS, every row met.

| crossing | process | VIN | temp | res | cap |
|---|---|---|---|---|---|
| slow_hot_1p08V_85C | ss | 1.08 V | 85 C | wcs | wcs |
| fast_cold_1p08V_m20C | ff | 1.08 V | -20 C | bcs | bcs |
| fast_hot_1p08V_85C | ff | 1.08 V | 85 C | bcs | bcs |
| typ_reswcs_capbcs | tt | 1.20 V | 27 C | wcs | bcs |
| typ_resbcs_capwcs | tt | 1.20 V | 27 C | bcs | wcs |

| row | limit | slow hot | fast cold | fast hot | res wcs, cap bcs | res bcs, cap wcs |
|---|---|---|---|---|---|---|
| pump current into 3.0 V (own row) | at least 35 uA | 48.1 | 39.3 | 38.9 | 50.9 | 62.7 |
| trim_span_low | at most -8 % | -8.62 | -8.72 | -8.72 | -8.62 | -8.72 |
| trim_span_high | at least 8 % | 9.70 | 9.84 | 9.84 | 9.70 | 9.84 |
| comp_headroom | at least 0 mV | 83.0 | 145.9 | 117.3 | 128.8 | 90.2 |
| ls_delay | at most 20 ns | 5.77 | 3.40 | 3.93 | 3.60 | 3.79 |

No block stopped working and no row was missed, so no crossing was added as a row. The pump's
smallest margin is at fast process with VIN at 1.08 V (38.9 uA, 11 % above the row): the cap bcs
corner takes 10 % off the pump and boost capacitors while the supply is at its lowest. Start-up at
those crossings was not simulated; the pump current there still exceeds the 35 uA that the
start-up budget assumes.

## The comparator with hysteresis by a current ratio

The comparator was redesigned (hysteresis from a switched current, 1/20 of the tail, with the
input pair in weak inversion, and a test input), so its bench ran again at each crossing, with the
divider's, in the same configuration: `signoff sim study/crossings.toml comp divider -j 2` of
2026-12-25, 12:42, outside CI. The comparator's bench now measures the hysteresis at VOUT through
the divider at codes 0, 16 and 31, the delay 2 mV beyond either threshold, and the test-mode
thresholds. Every row was met; the study configuration holds the comparator's own rows too.

| row | limit | slow hot | fast cold | fast hot | res wcs, cap bcs | res bcs, cap wcs |
|---|---|---|---|---|---|---|
| hysteresis at VOUT, code 0 / 16 / 31 (mV) | 10 to 25 (own rows) | 16.6 / 18.2 / 20.0 | 12.2 / 13.3 / 14.7 | 17.3 / 18.9 / 20.8 | 14.1 / 15.4 / 16.9 | 14.8 / 16.2 / 17.8 |
| comparator delay, 2 mV beyond a threshold | at most 30 ns (own row) | 20.5 | 13.8 | 13.3 | 17.7 | 13.4 |
| test-mode thresholds apart | at most 1 mV (own row) | 0.001 | 0.004 | 0.001 | 0.001 | 0.001 |
| comp_headroom | at least 0 mV | 112.4 | 187.6 | 96.8 | 219.6 | 187.5 |
| trim_span_low | at most -8 % | -8.62 | -8.72 | -8.72 | -8.62 | -8.72 |
| trim_span_high | at least 8 % | 9.70 | 9.84 | 9.83 | 9.69 | 9.84 |

The hysteresis follows the absolute temperature (U_T) and the code, as the plan's budget expects:
the smallest figure is at fast and cold, the largest at hot. No crossing was added as a row.


## The comparator with its hysteresis current steered

The comparator changed again (its hysteresis current, 1/35 of the tail, always flows and is
steered between the two loads, so that it decides once at a crossing; notes on the chatter at a
burst's start), and its bench now ramps only code 16 at a 2 ns step and scales the hysteresis at
codes 0 and 31 by their measured test-mode thresholds. `make crossings` ran the whole study again
on 2026-12-25 from 23:28 (`signoff run study/crossings.toml -j 4`, working tree of commit
7b43851): SIGNOFF PASS, 9 of 9 rows met. The pump current and the level-shifter delay equal the
table at the top to the digits shown there, and the trim span the section above (-8.62 to
-8.72 %, +9.69 to +9.84 %).

| row | limit | slow hot | fast cold | fast hot | res wcs, cap bcs | res bcs, cap wcs |
|---|---|---|---|---|---|---|
| hysteresis at VOUT, code 0 / 16 / 31 (mV) | 10 to 25 (own rows) | 16.5 / 18.0 / 19.8 | 11.8 / 13.0 / 14.2 | 17.0 / 18.7 / 20.5 | 13.8 / 15.1 / 16.6 | 14.7 / 16.1 / 17.7 |
| comparator delay, 2 mV beyond a threshold | at most 30 ns (own row) | 23.2 | 16.2 | 18.5 | 19.5 | 15.8 |
| test-mode thresholds apart | at most 1 mV (own row) | 0.003 | 0.003 | 0.002 | 0.002 | 0.003 |
| comp_headroom | at least 0 mV | 115.1 | 189.9 | 99.7 | 221.1 | 190.2 |

The smallest hysteresis is again at fast and cold (11.8 mV at code 0), the largest at hot
(20.5 mV at code 31). The delay is longest at slow and hot (23.2 ns against the 30 ns budget).
No crossing was added as a row.
