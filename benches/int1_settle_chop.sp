First integrator settling in the cycles after the chopper toggles, CHOP high
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clkgen.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/benches/ibias_mirror.inc

* CHOP rises in phase 2 of cycle 1, once the supply is up, so clkgen counts from cycle 2 and the
* choppers toggle at the starts of cycles 33 (into C1 low) and 65 (back). Those are the step
* cycles. int1 drifts up by about 4 mV a cycle while D and DB take turns, since the trim array
* stands at code 63 (15.5 mV at the input), so seven presets take it near its positive limit.
.param chopon = 1
.param tchop = 2.293u
.param kpos = 33
.param kneg = 65
.param npreset = 7
.include $ROOT/benches/int1_settle.inc
.end
