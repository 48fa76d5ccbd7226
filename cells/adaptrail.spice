.subckt adaptrail vin vss en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp

Xdrv vin vss en test cmp ck ckb p1 p2 b1n b2n ar_clkdrv
Xpump vin vout p1 p2 b1n b2n vss ar_pump
Xdiv vout vin vss en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider
Xcmp vin vss en test vref tap cmp ar_comp
Xls vin vout vss in drv ar_lvlshift

* rail decap, 100 pF in four equal units
Xdc1 vout vss cap_cmim w=129u l=129u
Xdc2 vout vss cap_cmim w=129u l=129u
Xdc3 vout vss cap_cmim w=129u l=129u
Xdc4 vout vss cap_cmim w=129u l=129u

* wire loads
Xwvout vout vss cparasitic c=200f
Xwtap tap vss cparasitic c=5f
Xwcmp cmp vss cparasitic c=10f
Xwp1 p1 vss cparasitic c=50f
Xwp2 p2 vss cparasitic c=50f
Xwb1 b1n vss cparasitic c=30f
Xwb2 b2n vss cparasitic c=30f
.ends adaptrail
