Whole modulator powered down through the supply ramp, then chopped at +300 mV differential
.include $ROOT/circuits/dsm.spice

.param tclk = 390.625n
.param tstart = 2u
.param pdcycles = 16
.param vdiff = 0.3
.param vband = 12m
.csparam vhalf_param = {vdd/2}
.csparam period = {tclk}
.csparam tbegin = {tstart}
.csparam pdlast = {pdcycles}
.csparam band = {vband}

* As dsm_dc, so that every decision follows int2. dsm_dc's looser truncation error tolerance
* is not taken here: with it the chopper counter gained 16 counts once in the first 140 cycles
* at tt, which the guard on C1 below caught.
.options reltol=1e-4 klu

.include $ROOT/benches/dsm_harness.inc

* POWER-DOWN AND CHOP
* The harness ties PD and CHOP low through 1 kohm. These sources sit on the pins themselves and
* override the ties. PD follows the supply ramp and falls a quarter period before cycle
* pdcycles + 1, so that cycle is the first after PD falls.
VPD pd 0 pwl(0 0 1u {vdd} {tstart + (pdcycles - 0.25)*tclk} {vdd}
+ {tstart + (pdcycles - 0.25)*tclk + 1n} 0)
VCHOP chop 0 pwl(0 0 1u {vdd})

* INPUT
VINP inpsrc 0 {vcm + vdiff/2}
RINP inpsrc inp 1k
VINN innsrc 0 {vcm - vdiff/2}
RINN innsrc inn 1k

.control
set num_threads=1
save v(dout) i(vdd) v(xdut.o2p) v(xdut.o2n) v(xdut.c1)
* The 10 ns step limit of dsm_dc, where it gave the same figures as 1 ns; against_int2 at zero
* shows that every decision here is still resolved.
tran 1n 108.25u 0 10n

* CURRENT WHILE POWERED DOWN
* From cycle 5 on, 2.6 us after the ramp, with the clock running.
let tpdfirst = tbegin + 4*period
let tpdlast = tbegin + (pdlast - 0.5)*period
meas tran ipd avg i(vdd) from=$&tpdfirst to=$&tpdlast
let idd_pd = -ipd*1e6
echo "idd_pd_ua = $&idd_pd"

* DOUT WHILE POWERED DOWN
meas tran doutpd max v(dout) from=$&tpdfirst to=$&tpdlast
echo "dout_pd_v = $&doutpd"

* SUPPLY CURRENT IN CHOP MODE
let tfirst = tbegin + (pdlast + 64)*period
let tlast = tbegin + (pdlast + 256)*period
meas tran iavg avg i(vdd) from=$&tfirst to=$&tlast
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* ONES OVER CYCLES 65 TO 256 AFTER PD FALLS
* Read as dsm_dc reads them, with cycle pdcycles + k the k-th after PD falls. The window holds
* three whole chopper periods. C1 toggles at the start of every 32nd cycle after PD falls, and
* the run stops if it stands in another state in any judged cycle.
linearize v(dout) v(xdut.o2p) v(xdut.o2n) v(xdut.c1)
let vhalf = vhalf_param
let o2diff = v(xdut.o2p) - v(xdut.o2n)
let ones = 0
let zeros = 0
let against = 0
let wrong_state = 0
let cycle = pdlast + 65
while cycle le pdlast + 256
  let index = floor((tbegin + (cycle - 0.25)*period)/1e-9 + 0.5)
  let held = floor((tbegin + (cycle - 1)*period)/1e-9 + 0.5) - 1
  let toggles = floor((cycle - pdlast)/32)
  let c1_low = toggles - 2*floor(toggles/2)
  if (v(xdut.c1)[index] lt vhalf) ne c1_low
    let wrong_state = wrong_state + 1
  end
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
if wrong_state ne 0
  echo "error: C1 stood in the other chopper state in $&wrong_state judged cycles"
  quit 1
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
