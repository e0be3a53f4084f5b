First integrator's offset in chop mode, fitted to its output change over two chopper periods
.include $ROOT/benches/ibias_mirror.inc

* At 50 uV the output drifts 12.5 uV a cycle against 150 mV reference steps, far below what the
* default tolerances resolve, so the run is held to a tight reltol and chgtol. A chgtol of 1e-18
* and vntol of 1e-9 took 2.4 times the time points, nearly all on the clock edges.
.options reltol=1e-6 chgtol=1e-16

.param tclk = 390.625n
.param tstart = 2u
.param nwarm = 40
.param nfit = 128 ; two chopper periods, as the flips in the control section
.param known = 0
.param tinput = {tstart + (nwarm + nfit - 0.25)*tclk}
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam n0 = {nwarm}
.csparam nseg = {nfit}
.csparam input = {known}
.csparam vref = {vrefp - vrefn}
.csparam vsup = {vdd}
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
VCH ch 0 pwl(0 0 {tstart - 0.5u} 0 {tstart - 0.5u + 1n} {vdd})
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
* D alternates, so each cycle's start level is one of two a step apart. Two repeated D in each
* fit, in the middle of each stretch of the second chopper state, move the pair of levels by a
* step and back, so each pairing of chopper state and D is met at two levels, which the leak fit
* needs. The toggles in cycles 63, 95, 127 and 159 then start from about +150, -150, -150 and
* +150 mV, so each direction of toggle is met at two levels too. The second fit retraces the
* first. D for cycle k holds from a quarter into that cycle to a quarter into the next. The
* first n0 cycles are left out, because the common-mode loop is still settling from the supply
* ramp and moves the differential output by up to 100 uV a cycle.
compose flips values 38 102 166 230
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
* Cycles are classed by chopper state and D (class 2*state + D). The cycles at a flip are left
* out, because their step follows a step of the same sign and so carries a different settling
* tail, and so are the toggle cycles. Each class's change over a cycle is fitted as a straight
* line in the level at the cycle's start, and its step is taken at zero output. Each chopper
* state's gain and offset follow from its two steps, so a gain that differs between the states
* does not read as offset.
* Each toggle cycle's step less its class's line at its level is the toggle's charge over Ci1
* less its loss, about 1e-3 of int1's output. A charge for each direction and one loss are
* fitted to the four toggles, and each direction's charge counts once in 64 cycles.
let reading = vector(2)*0
let fit = 0
while fit < nfits
  let first = n0 + fit*nseg
  let count = vector(4)*0
  let sumx = vector(4)*0
  let sumy = vector(4)*0
  let sumxx = vector(4)*0
  let sumxy = vector(4)*0
  let toggled = vector(nseg)*0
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
    if state[k] <> state[k - 1]
      let toggled[k - first] = 1
      if atflip > 0
        echo "error: a flip of the D pattern falls on the toggle in cycle $&k"
        quit 1
      end
    end
    if atflip = 0 and toggled[k - first] = 0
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
    if count[c] < 8
      echo "error: class $&c of fit $&fit has too few cycles"
      quit 1
    end
    let sxx = sumxx[c] - sumx[c]^2/count[c]
    if sxx < count[c]*0.05^2
      echo "error: class $&c of fit $&fit has levels too close to fit its leak"
      quit 1
    end
    let slope = (sumxy[c] - sumx[c]*sumy[c]/count[c])/sxx
    let step[c] = (sumy[c] - slope*sumx[c])/count[c]
    let leak[c] = -slope
    let c = c + 1
  end

  let offset = 0
  let gainsum = 0
  let st = 0
  while st < 2
    let up = 2*st
    let down = 2*st + 1
    let gain = (step[up] - step[down])/(2*vref)
    if abs(gain) < 0.05/vref
      echo "error: chopper state $&st did not integrate both ways in fit $&fit"
      quit 1
    end
    let stateuv = 1e6*(step[up] + step[down])/(2*gain)
    let leakup = leak[up]
    let leakdown = leak[down]
    echo "fit $&fit, chopper state $&st: gain $&gain, leak $&leakup and $&leakdown a cycle, $&stateuv uV"
    let offset = offset + stateuv/2
    let gainsum = gainsum + gain/2
    let st = st + 1
  end

  * toggles, by the state they enter
  let tcount = vector(2)*0
  let tx = vector(2)*0
  let te = vector(2)*0
  let ntog = 0
  let k = 0
  while k < nseg
    let ntog = ntog + toggled[k]
    let k = k + 1
  end
  let xs = vector(ntog)*0
  let es = vector(ntog)*0
  let ds = vector(ntog)*0
  let i = 0
  let k = first
  while k < first + nseg
    if toggled[k - first] > 0
      let c = 2*state[k] + dval[k]
      let x = level[k]
      let extra = level[k + 1] - level[k] - (step[c] - leak[c]*x)
      let xs[i] = x
      let es[i] = extra
      let sk = state[k]
      let ds[i] = sk
      let tcount[sk] = tcount[sk] + 1
      let tx[sk] = tx[sk] + x
      let te[sk] = te[sk] + extra
      echo "fit $&fit, toggle into state $&sk in cycle $&k at $&x V: $&extra V"
      let i = i + 1
    end
    let k = k + 1
  end
  if tcount[0] < 2 or tcount[1] < 2
    echo "error: fit $&fit holds fewer than two toggles of each direction"
    quit 1
  end
  let tx = tx/tcount
  let te = te/tcount
  let sxx = 0
  let sxe = 0
  let i = 0
  while i < ntog
    let di = ds[i]
    let dx = xs[i] - tx[di]
    let sxx = sxx + dx^2
    let sxe = sxe + dx*(es[i] - te[di])
    let i = i + 1
  end
  if sxx < ntog*0.05^2
    echo "error: the toggles of fit $&fit start from levels too close to fit their loss"
    quit 1
  end
  let loss = -sxe/sxx
  let charge = te + loss*tx
  let into0 = charge[0]
  let into1 = charge[1]
  let toggleuv = 1e6*(into0 + into1)/(64*gainsum)
  echo "fit $&fit: toggle loss $&loss of the output, toggle steps at zero output $&into0 V into state 0, $&into1 V into state 1"
  echo "fit $&fit: $&offset uV from the chopper states, $&toggleuv uV from the toggles"
  let reading[fit] = offset + toggleuv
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
