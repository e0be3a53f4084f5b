Whole modulator from a supply ramp, +300 mV differential DC input, trim code 32
.include $ROOT/circuits/dsm.spice

.param tclk = 390.625n
.param tstart = 2u
.param vdiff = 0.3
.param vband = 12m
.csparam vhalf_param = {vdd/2}
.csparam period = {tclk}
.csparam tbegin = {tstart}
.csparam band = {vband}

* The dual strong-arm integrates a small difference for about a nanosecond, and at the default
* reltol of 1e-3 its nodes err by more than that, so a quarter of the decisions went against int2.
.options reltol=1e-4

* KLU solves each time point a third faster than the default sparse solver, with the same
* figures to the last digit printed (ones, idd_ua and against_int2 at tt). A truncation error
* tolerance of 28 times the usual took a third of the Newton iterations off the run at tt
* (590,432 to 387,640) with the same ones density, idd_ua 0.1 uA higher and no decision against
* int2, and the same ones density at ss_cold and ff_hot.
.options klu trtol=28

.include $ROOT/benches/dsm_harness.inc

* INPUT
* A bridge of about 1 kohm drives each input.
VINP inpsrc 0 {vcm + vdiff/2}
RINP inpsrc inp 1k
VINN innsrc 0 {vcm - vdiff/2}
RINN innsrc inn 1k

.control
set num_threads=1
save v(dout) i(vdd) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.o2p) v(xdut.o2n)
* The 10 ns step limit lets ngspice stride where nothing moves; against_int2 at zero and
* the same ones density and current as with 1 ns show that every decision is still resolved.
tran 1n 89.5u 0 10n

let tfirst = tbegin + 32*period
let tlast = tbegin + 224*period

* SUPPLY CURRENT
meas tran iavg avg i(vdd) from=$&tfirst to=$&tlast
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* COMMON MODES
let cm_sum1 = (v(xdut.xint1.sump) + v(xdut.xint1.sumn))/2
let cm_out1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm_sum2 = (v(xdut.xint2.sump) + v(xdut.xint2.sumn))/2
let cm_out2 = (v(xdut.o2p) + v(xdut.o2n))/2
meas tran sum1_cm avg cm_sum1 from=$&tfirst to=$&tlast
meas tran out1_cm avg cm_out1 from=$&tfirst to=$&tlast
meas tran sum2_cm avg cm_sum2 from=$&tfirst to=$&tlast
meas tran out2_cm avg cm_out2 from=$&tfirst to=$&tlast
echo "sum1_cm_v = $&sum1_cm"
echo "out1_cm_v = $&out1_cm"
echo "sum2_cm_v = $&sum2_cm"
echo "out2_cm_v = $&out2_cm"

* ONES OVER CYCLES 33 TO 224
* DOUT is read on a 1 ns grid late in phase 2, a quarter period before the next decision.
* That bit was decided at the start of the cycle on int2's output as held 1 ns before CLK
* rose. A decision counts against int2 when int2 sat beyond the offset band the other way.
linearize v(dout) v(xdut.o2p) v(xdut.o2n)
let vhalf = vhalf_param
let o2diff = v(xdut.o2p) - v(xdut.o2n)
let ones = 0
let zeros = 0
let against = 0
let cycle = 33
while cycle le 224
  let index = floor((tbegin + (cycle - 0.25)*period)/1e-9 + 0.5)
  let held = floor((tbegin + (cycle - 1)*period)/1e-9 + 0.5) - 1
  if v(dout)[index] gt vhalf
    let ones = ones + 1
    if o2diff[held] lt -band
      let against = against + 1
    end
  end
  if v(dout)[index] lt vhalf
    let zeros = zeros + 1
    if o2diff[held] gt band
      let against = against + 1
    end
  end
  let cycle = cycle + 1
end
let count = ones + zeros
if count ne 192
  echo "error: $&count readable samples of DOUT instead of 192"
  quit 1
end
let density = ones/count
echo "ones = $&density"
echo "against_int2 = $&against"
.endc
.end
