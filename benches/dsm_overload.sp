Whole modulator driven at full scale, then stepped back to +300 mV differential
.include $ROOT/circuits/dsm.spice

.param tclk = 390.625n
.param tstart = 2u
.param vover = 0.6
.param vdiff = 0.3
.param cycles_over = 64
.csparam vhalf_param = {vdd/2}
.csparam period = {tclk}
.csparam tbegin = {tstart}
.csparam over = {cycles_over}
.options reltol=1e-4 klu

.include $ROOT/benches/dsm_harness.inc

* INPUT
* Full scale until a quarter period before cycle 64, then the +300 mV of dsm_dc.
VINP inpsrc 0 pwl(0 {vcm + vover/2} {tstart + (cycles_over - 0.25)*tclk} {vcm + vover/2}
+ {tstart + (cycles_over - 0.25)*tclk + 1n} {vcm + vdiff/2})
RINP inpsrc inp 1k
VINN innsrc 0 pwl(0 {vcm - vover/2} {tstart + (cycles_over - 0.25)*tclk} {vcm - vover/2}
+ {tstart + (cycles_over - 0.25)*tclk + 1n} {vcm - vdiff/2})
RINN innsrc inn 1k

.control
set num_threads=1
save v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 1n 127u 0 10n

* ONES IN WINDOWS OF 64 CYCLES AFTER THE STEP
* The loop counts as recovered from the first window of 64 cycles whose density lies within
* 0.025 of 0.75; windows start every 8 cycles.
linearize v(dout) v(xdut.o2p) v(xdut.o2n) v(xdut.o1p) v(xdut.o1n)
let vhalf = vhalf_param
let bits = vector(320)*0
let cycle = 1
while cycle le 320
  let index = floor((tbegin + (cycle - 0.25)*period)/1e-9 + 0.5)
  if v(dout)[index] gt vhalf
    let bits[cycle - 1] = 1
  end
  let cycle = cycle + 1
end
let over_ones = mean(bits[0,over - 1])
echo "ones_overload = $&over_ones"

let peak1 = vecmax(abs(v(xdut.o1p) - v(xdut.o1n)))
let peak2 = vecmax(abs(v(xdut.o2p) - v(xdut.o2n)))
echo "int1_peak_v = $&peak1"
echo "int2_peak_v = $&peak2"

let recovered = -1
let start = over
while start le 256
  let window = mean(bits[start,start + 63])
  if recovered lt 0
    if window ge 0.725
      if window le 0.775
        let recovered = start - over
      end
    end
  end
  let start = start + 8
end
if recovered lt 0
  echo "error: the ones density did not return within 0.025 of 0.75"
  quit 1
end
let last = mean(bits[256,319])
echo "recovery_cycles = $&recovered"
echo "ones_after = $&last"
.endc
.end
