# A higher head start overshoots and costs a long first cycle

## Failure

To start the top_reg window earlier, the deck started VOUT at 3.05 V (.ic) and raised en with the
end of the VIN ramp (0.2 to 0.25 us) rather than at 0.3 us. At typical VOUT rose to 3.204 V in the
first burst, and the first limit cycle lasted from 0.24 to 2.70 us; the window from 2 us then
began at 2.70 us, later than the committed deck's 2.41 us.

## Cause

At the wake the divider's tap lags VOUT (it settles with a 0.6 us time constant, notes on the
divider's code settling), so the first burst runs on past the threshold. With 10 uA against
100 pF the rail then falls back at only 0.1 V/us. A head start saves time only with the tap
settled, that is from an operating point with VIN and en already up, or with the divider's nodes
given too; the latter ties the bench to the divider's node names, which change.

## Fix

Dropped: the whole-rail benches keep their start (.ic 2.95 V, en at 0.3 us). The cycles of this
run scattered by 4 mV in mean and 7 mV in peak to peak from cycle to cycle, and the eff and model
benches' efficiency differs by 1.1 points between windows from 1.75 us and from 2.12 us, so a
moved window would also move the efficiency by more than a tenth of its margin at fast (0.54
points). The benches now end at their window's last cmp rise instead.
