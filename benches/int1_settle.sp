First integrator settling with int2 as load, D forced, largest step of each sign, CHOP low
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clkgen.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/benches/ibias_mirror.inc

* The positive step is cycle 23 and the negative step cycle 32, after 16 cycles for the common
* modes and the presets. C1 stays high.
.param chopon = 0
.param tchop = 1u
.param kpos = 23
.param kneg = 32
.param npreset = 8
.include $ROOT/benches/int1_settle.inc
.end
