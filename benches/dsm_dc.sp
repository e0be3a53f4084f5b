Whole modulator from a supply ramp, +300 mV differential DC input, trim code 32
.include $ROOT/circuits/dsm.spice

.param tclk = 390.625n
.param tstart = 2u
.param vdiff = 0.3
.csparam vhalf_param = {vdd/2}
.csparam period = {tclk}
.csparam tbegin = {tstart}

* SUPPLY AND REFERENCES
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 0.5
VREFP refpsrc 0 {vrefp}
RREFP refpsrc refp 10
CREFP refp 0 1n
VREFN refnsrc 0 {vrefn}
RREFN refnsrc refn 10
CREFN refn 0 1n
VCM cmsrc 0 {vcm}
RCM cmsrc cm 10
CCM cm 0 1n
IBIAS vdd ibias {ibias}

* INPUT
* A bridge of about 1 kohm drives each input.
VINP inpsrc 0 {vcm + vdiff/2}
RINP inpsrc inp 1k
VINN innsrc 0 {vcm - vdiff/2}
RINN innsrc inn 1k

* CLOCK AND CONTROLS
VCLK clksrc 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clksrc clk 50
RSHORT short 0 1k
RT5 trim5 vdd 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

* MODULATOR
XDUT vdd 0 inp inn refp refn cm ibias clk short trim5 trim4 trim3 trim2 trim1 trim0 dout dsm
CDOUT dout 0 1p

.control
set num_threads=1
save v(dout) i(vdd) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.o2p) v(xdut.o2n)
tran 1n 89.5u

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
linearize v(dout)
let vhalf = vhalf_param
let ones = 0
let zeros = 0
let cycle = 33
while cycle le 224
  let index = floor((tbegin + (cycle - 0.25)*period)/1e-9 + 0.5)
  if v(dout)[index] gt vhalf
    let ones = ones + 1
  end
  if v(dout)[index] lt vhalf
    let zeros = zeros + 1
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
.endc
.end
