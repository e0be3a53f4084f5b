First integrator's offset in chop mode, fitted to its output change over 46 cycles
.include $ROOT/benches/ibias_mirror.inc

* At 50 uV the output drifts 12.5 uV a cycle against 150 mV reference steps, far below what the
* default tolerances resolve, so the run is held to a tight reltol and chgtol. A chgtol of 1e-18
* and vntol of 1e-9 took 2.4 times the time points, nearly all on the clock edges.
.options reltol=1e-6 chgtol=1e-16

.param tclk = 390.625n
.param tstart = 2u
.param nwarm = 40
.param nfit = 46 ; cycles in each fit, as the flips in the control section
.param known = 0
.param chopon = 1
.param tinput = {tstart + (nwarm + nfit - 0.25)*tclk}
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam n0 = {nwarm}
.csparam nseg = {nfit}
.csparam input = {known}
.csparam vref = {vrefp - vrefn}
.csparam vsup = {vdd}
.csparam chop = {chopon}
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
* D and DB are written in the control section from the D pattern. They change in the middle of
* phase 1, as the quantizer's do. CHOP rises once the supply is up and before the clock starts.
* The known input difference is the only input. It is applied from the second fit onwards, in
* phase 2 before the second fit's first cycle, while the inputs are held.
VCLK ck 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
RCLK ck clk 50
VD dd 0 pwl(0 0 1 0)
RD dd d 1k
VDB ddb 0 pwl(0 0 1 0)
RDB ddb db 1k
RSH short 0 1k
VCH ch 0 pwl(0 0 {tstart - 0.5u} 0 {tstart - 0.5u + 1n} {chopon*vdd})
RCH ch chop 1k
RPD pd 0 1k
VIP ip 0 pwl(0 {vcm} {tinput} {vcm} {tinput + 1n} {vcm + known/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vcm} {tinput} {vcm} {tinput + 1n} {vcm - known/2})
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
save v(o1p) v(o1n) v(c1) v(d)

* D PATTERN
* D alternates, and at each flip it repeats the previous cycle's value, which moves the levels
* one step and pairs each chopper state with the other D. Each fit of nseg cycles holds four
* flips, which visit five bands of levels within two steps of the first, so each pairing of
* chopper state and D is met at two levels, which the leak fit needs. The second fit retraces
* the first. D for cycle k holds from a quarter into that cycle to a quarter into the next.
* The first n0 cycles are left out, because the common-mode loop is still settling from the
* supply ramp and moves the differential output by up to 100 uV a cycle.
compose flips values 9 19 28 37 55 64 73 83
let flips = flips + n0
let nfits = 1
if abs(input) > 0
  let nfits = 2
end
let ncyc = n0 + nfits*nseg
let dval = vector(ncyc)
let f = 0
let j = 0
let k = 0
while k < ncyc
  if j < length(flips)
    if k = flips[j]
      let f = 1 - f
      let j = j + 1
    end
  end
  let dval[k] = (k + f) - 2*floor((k + f)/2)
  let k = k + 1
end
let dpwl = vector(4*ncyc + 2)*0
let dbpwl = vector(4*ncyc + 2)*0
let dbpwl[1] = vsup
let k = 0
while k < ncyc
  let tk = tbegin + (k + 0.25)*tc
  let last = 0
  if k > 0
    let last = dval[k - 1]
  end
  let dpwl[4*k + 2] = tk
  let dpwl[4*k + 3] = vsup*last
  let dpwl[4*k + 4] = tk + 1n
  let dpwl[4*k + 5] = vsup*dval[k]
  let dbpwl[4*k + 2] = tk
  let dbpwl[4*k + 3] = vsup*(1 - last)
  let dbpwl[4*k + 4] = tk + 1n
  let dbpwl[4*k + 5] = vsup*(1 - dval[k])
  let k = k + 1
end
alter @vd[pwl] = dpwl
alter @vdb[pwl] = dbpwl

* A mismatch run reads its own offset with no input, over one fit. A nominal run with a known
* input (the param known, 0 unless a row sets it) reads the matched circuit twice, with no
* input and then with the known one, and the difference shows what the run resolves apart from
* the matched circuit's own offset.
let tstop = tbegin + ncyc*tc + 1n
tran 1n $&tstop

* SAMPLES
* Output at the end of phase 2, 1 ns before CLK rises, and the chopper state and D in the
* middle of phase 2.
let out = v(o1p) - v(o1n)
let level = vector(ncyc + 1)
let state = vector(ncyc)
let k = 0
while k <= ncyc
  let tk = tbegin + k*tc - 1n
  let vk = 1e9
  meas tran vk find out at=$&tk
  if vk > 1e8
    echo "error: the output sample of cycle end $&k did not run"
    quit 1
  end
  let level[k] = vk
  if k < ncyc
    let tk = tbegin + (k + 0.75)*tc
    let chopk = 1e9
    let dk = 1e9
    meas tran chopk find v(c1) at=$&tk
    meas tran dk find v(d) at=$&tk
    if chopk > 1e8 or dk > 1e8
      echo "error: the chopper or D sample of cycle $&k did not run"
      quit 1
    end
    let state[k] = 0
    if chopk > vsup/2
      let state[k] = 1
    end
    let dread = 0
    if dk > vsup/2
      let dread = 1
    end
    if dread <> dval[k]
      echo "error: D in cycle $&k is not the pattern's"
      quit 1
    end
  end
  let k = k + 1
end

* FITS
* Every cycle of a fit is classed by chopper state and D (class 2*state + D), except the
* cycles at a flip, whose step follows a step of the same sign and so carries a different
* settling tail. The chopped integrator loses about 1e-3 of its output at each toggle, ten
* times the input at the limit, so each class's change over a cycle is fitted as a straight
* line in the level at the cycle's start, and its step is taken at zero output. Each chopper
* state's gain and offset follow from its two steps, so a gain that differs between the states
* does not read as offset.
let reading = vector(2)*0
let fit = 0
while fit < nfits
  let first = n0 + fit*nseg
  let count = vector(4)*0
  let sumx = vector(4)*0
  let sumy = vector(4)*0
  let sumxx = vector(4)*0
  let sumxy = vector(4)*0
  let k = first
  while k < first + nseg
    let atflip = 0
    let j = 0
    while j < length(flips)
      if k = flips[j]
        let atflip = 1
      end
      let j = j + 1
    end
    if atflip = 0
      let c = 2*state[k] + dval[k]
      let x = level[k]
      let y = level[k + 1] - level[k]
      let count[c] = count[c] + 1
      let sumx[c] = sumx[c] + x
      let sumy[c] = sumy[c] + y
      let sumxx[c] = sumxx[c] + x*x
      let sumxy[c] = sumxy[c] + x*y
    end
    let k = k + 1
  end

  let step = vector(4)*0
  let leak = vector(4)*0
  let c = 0
  while c < 4
    if count[c] > 0
      let sxx = sumxx[c] - sumx[c]^2/count[c]
      if count[c] < 8 or sxx < count[c]*0.05^2
        echo "error: class $&c of fit $&fit has too few cycles, or levels too close to fit its leak"
        quit 1
      end
      let slope = (sumxy[c] - sumx[c]*sumy[c]/count[c])/sxx
      let step[c] = (sumy[c] - slope*sumx[c])/count[c]
      let leak[c] = -slope
    end
    let c = c + 1
  end

  let nstate = 0
  let offset = 0
  let st = 0
  while st < 2
    let up = 2*st
    let down = 2*st + 1
    if count[up] > 0 or count[down] > 0
      let gain = (step[up] - step[down])/(2*vref)
      if count[up] = 0 or count[down] = 0 or gain < 0.05/vref
        echo "error: chopper state $&st did not integrate both ways in fit $&fit"
        quit 1
      end
      let stateuv = 1e6*(step[up] + step[down])/(2*gain)
      let leakup = leak[up]
      let leakdown = leak[down]
      echo "fit $&fit, chopper state $&st: gain $&gain, leak $&leakup and $&leakdown a cycle, $&stateuv uV"
      let offset = offset + stateuv
      let nstate = nstate + 1
    end
    let st = st + 1
  end
  if nstate < 1 + chop
    echo "error: the chopper did not toggle"
    quit 1
  end
  let reading[fit] = offset/nstate
  let fit = fit + 1
end

* RESULTS
let read = reading[nfits - 1]
if mismatch > 0.5
  echo "offset_uv = $&read"
else
  echo "read_uv = $&read"
  if nfits > 1
    let zero = reading[0]
    let error = read - zero - 1e6*input
    echo "zero_uv = $&zero"
    echo "resolution_uv = $&error"
  end
end
.endc
.end
