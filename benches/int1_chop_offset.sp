First integrator's offset in chop mode, read from its output drift over 64 cycles
.include $ROOT/benches/ibias_mirror.inc

* At 50 uV the output drifts 12.5 uV a cycle against 150 mV reference steps, far below what the
* default tolerances resolve, so the run is held to a tight reltol and chgtol. A chgtol of 1e-18
* and vntol of 1e-9 took 2.4 times the time points, nearly all on the clock edges.
.options reltol=1e-6 chgtol=1e-16

.param tclk = 390.625n
.param tstart = 2u
.param nstart = 8
.param known = 0
.param chopon = 1
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam n0 = {nstart}
.csparam input = {known}
.csparam vref = {vrefp - vrefn}
.csparam mismatch = {MC_MM_SWITCH}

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

* STIMULUS
* D alternates, so the choppers pair each state with one step sign. Cycle n0 + 33 repeats the
* previous D, which moves the second window's levels two steps down and keeps the pairing.
* D and DB change in the middle of phase 1, as the quantizer's do. CHOP rises once the supply
* is up and before the clock starts. The known input difference is the only input.
VCLK ck 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
RCLK ck clk 50
VD1 dd1 0 pulse(0 {vdd} {tstart + 1.25*tclk} 1n 1n {tclk - 1n} {2*tclk})
VD2 dd dd1 pwl(0 0 {tstart + (nstart + 32.25)*tclk} 0 {tstart + (nstart + 32.25)*tclk + 1n} {vdd}
+ {tstart + (nstart + 33.25)*tclk} {vdd} {tstart + (nstart + 33.25)*tclk + 1n} 0)
RD dd d 1k
VDB1 ddb1 0 pulse({vdd} 0 {tstart + 1.25*tclk} 1n 1n {tclk - 1n} {2*tclk})
VDB2 ddb ddb1 pwl(0 0 {tstart + (nstart + 32.25)*tclk} 0 {tstart + (nstart + 32.25)*tclk + 1n} {-vdd}
+ {tstart + (nstart + 33.25)*tclk} {-vdd} {tstart + (nstart + 33.25)*tclk + 1n} 0)
RDB ddb db 1k
RSH short 0 1k
VCH ch 0 pwl(0 0 {tstart - 0.5u} 0 {tstart - 0.5u + 1n} {chopon*vdd})
RCH ch chop 1k
RPD pd 0 1k
VIP ip 0 {vcm + known/2}
RIP ip vip 1k
VIN in 0 {vcm - known/2}
RIN in vin 1k

* FIRST INTEGRATOR
* The trim array is left out: its code-32 error is a static offset ahead of the choppers, which
* the trim search takes out, and its mismatch would hide the residual read here.
XIB ibias vdd ibias_mirror
XBIAS ibias pd vbn vbnc vbp vbpc vdd 0 bias
XCLK clk d db short chop pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb
+ c1 c1b c2 c2b vdd 0 clkgen
XINT1 vip vin o1p o1n trp trn refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb si sib ss ssb fd fdb fn fnb c1 c1b c2 c2b
+ vbn vbnc vbp vbpc vdd 0 int1

.control
set num_threads=1
save v(o1p) v(o1n)

* SAMPLE TIMES
* Ends of phase 2, 1 ns before CLK rises. The first window runs from cycle n0 to n0 + 32, the
* second from n0 + 33 to n0 + 65, each 32 cycles.
let tend = tbegin + (n0 + 65)*tc - 1n
let tstop = tend + 2n

* A mismatch run reads its own offset with no input. A nominal run reads a known input on the
* matched circuit instead (the param known, 0 unless a row sets it), which shows what the run
* resolves.
tran 1n $&tstop

* OUTPUT AT EVERY CYCLE END
let out = v(o1p) - v(o1n)
let level = vector(66)
let k = 0
while k < 66
  let tk = tbegin + (n0 + k)*tc - 1n
  let vk = 1e9
  meas tran vk find out at=$&tk
  if vk > 1e8
    echo "error: the output sample of cycle end $&k did not run"
    quit 1
  end
  let level[k] = vk
  let k = k + 1
end

* Gain from the input to the output per cycle, from the mean reference step.
let step = (abs(level[1] - level[0]) + abs(level[2] - level[1]) + abs(level[3] - level[2]) + abs(level[4] - level[3]))/4
if step < 0.05
  echo "error: the reference steps are $&step V, so int1 did not integrate"
  quit 1
end
let gain = step/vref

* DRIFT AND LEAK
* The chopped integrator leaks: each toggle takes about 1e-3 of the output level back, so a
* window's drift is 32 cycles of input less the leak times the sum of the levels the toggles
* met. The two windows sit two steps apart with the same pairing, which separates the leak
* from the input.
let drift1 = level[32] - level[0]
let drift2 = level[65] - level[33]
let sum1 = 0
let sum2 = 0
let k = 0
while k < 32
  let sum1 = sum1 + level[k]
  let sum2 = sum2 + level[k + 33]
  let k = k + 1
end
if abs(sum2 - sum1) < 32*0.5*step
  echo "error: the two windows' levels are not a step apart"
  quit 1
end
let leak = (drift1 - drift2)/(sum2 - sum1)
let read = 1e6*(drift1 + drift2 + leak*(sum1 + sum2))/(64*gain)
let inputuv = 1e6*input
let drift = drift1 + drift2
echo "input $&inputuv uV: step $&step V, drift $&drift V over 64 cycles, leak $&leak a cycle"
if mismatch > 0.5
  echo "offset_uv = $&read"
else
  let error = read - inputuv
  echo "read_uv = $&read"
  echo "resolution_uv = $&error"
end
.endc
.end
