Net charge that a pair of chopper toggles leaves in the first integrator, clock running
.include $ROOT/circuits/int2.spice
.include $ROOT/benches/ibias_mirror.inc

* At reltol 1e-5 and chgtol 1e-16 the matched circuit at tt (extracted) read each toggle's
* charge within 0.01 fC of its reading here, at five times the run time.
.options klu reltol=1e-4

.param tclk = 390.625n
.param tfast = 130n
.param tstart = 2u
.param ntoggle = 31 ; cycle of the first toggle, the 32nd phase 1 after CHOP rises
.param ckick = 4f
.param vkick = 0.8
.csparam tc = {tclk}
.csparam tf = {tfast}
.csparam tbegin = {tstart}
.csparam t1 = {ntoggle}
.csparam vref = {vrefp - vrefn}
.csparam vsup = {vdd}
.csparam qknown = {2*ckick*vkick}
.csparam vc = {vcm}
.csparam kick = {vkick}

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
* CLK, D, DB and the known charge are written in the control section from the cycle plan. CHOP
* rises in phase 2 before the clock starts, so the counter's first toggle opens cycle ntoggle.
VCLK ck 0 pwl(0 0 1 0)
RCLK ck clk 50
VD dd 0 pwl(0 0 1 0)
RD dd d 1k
VDB ddb 0 pwl(0 0 1 0)
RDB ddb db 1k
RSH short 0 1k
VCH ch 0 pwl(0 0 {tstart - 0.5u} 0 {tstart - 0.5u + 1n} {vdd})
RCH ch chop 1k
RPD pd 0 1k
VIP ip 0 dc {vcm}
RIP ip vip 1k
VIN in 0 dc {vcm}
RIN in vin 1k

* KNOWN CHARGE
* Two bench capacitors on Cs1's top plates step by opposite amounts in phase 2 of one cycle,
* while the top plates sit on the summing nodes, so 2 ckick vkick enters Ci1 as a differential
* charge, the size of a toggle charge at the 50 uV limit. The P side steps down, as Cs1's bottom
* plate does with D low, so the charge reads positive.
VKP kp 0 pwl(0 {vcm} 1 {vcm})
RKP kp kpo 1k
CKP kpo trp {ckick}
VKN kn 0 pwl(0 {vcm} 1 {vcm})
RKN kn kno 1k
CKN kno trn {ckick}

* FIRST INTEGRATOR WITH INT2 AS LOAD
* The trim array is left out, as in int1_chop_offset: its top-plate charge is the same in both
* chopper states and the toggles fall in phase 1, when the top plates are off the summing nodes.
XIB ibias vdd ibias_mirror
XBIAS ibias pd vbn vbnc vbp vbpc vdd 0 bias
XCLK clk d db short chop pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb
+ c1 c1b c2 c2b vdd 0 clkgen
XINT1 vip vin o1p o1n trp trn refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb si sib ss ssb fd fdb fn fnb c1 c1b c2 c2b
+ vbn vbnc vbp vbpc vdd 0 int1
XINT2 o1p o1n o2p o2n refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb fd fdb fn fnb
+ vbn vbnc vbp vbpc vdd 0 int2
CQP o2p 0 20f
CQN o2n 0 20f

* CS1 COPY
* Cs1's own device, charged through a bench source during the supply ramp, gives the run's Cs1
* for the charges in fC. It stands after the blocks, because mismatch is drawn in netlist order
* and each sample must draw the blocks as int1_chop_offset does. The extraction adds about 120 fF of wiring across Cs1's plates, which
* the reference steps count and this copy does not, so the known charge read 5.6% low in the
* matched circuit at tt (extracted). The residual in uV is the toggles' step over int1's own step
* per volt and does not depend on Cs1.
VCS csrc 0 pwl(0 0 0.2u 0 0.6u 1)
XCS csrc 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=4 mult=4 ; Cs1's size

.control
set num_threads=1
save v(o1p) v(o1n) v(c1) v(d) vcs#branch

* CYCLE PLAN
* The counter needs 32 cycles to each toggle and nothing is read there, so those cycles run at
* tf. Each toggle cycle runs at the real period with two cycles before it, so that int1 has
* settled when the toggle comes, and the cycles after it, whose steps are the toggle's
* reference. The known charge enters in cycle t2 + 4.
let t2 = t1 + 32
let kc = t2 + 4
let ncyc = t2 + 7
let real = vector(ncyc)*0
let k = t1 - 2
while k <= t1 + 4
  let real[k] = 1
  let k = k + 1
end
let k = t2 - 2
while k < ncyc
  let real[k] = 1
  let k = k + 1
end
let start = vector(ncyc + 1)
let period = vector(ncyc)
let start[0] = tbegin
let k = 0
while k < ncyc
  let period[k] = tf + real[k]*(tc - tf)
  let start[k + 1] = start[k] + period[k]
  let k = k + 1
end

* D PATTERN
* D alternates, so a cycle starts from the same level as the cycle two before it.
let dval = vector(ncyc)*0
let k = 0
while k < ncyc
  let dval[k] = 1 - (k - 2*floor(k/2))
  let k = k + 1
end

* WAVEFORMS
* CLK rises at each cycle's start and falls at its middle. D changes a quarter into each cycle,
* as the quantizer's does, and the known charge 0.6 into cycle kc, in phase 2.
let ckpwl = vector(8*ncyc + 2)*0
let dpwl = vector(4*ncyc + 2)*0
let dbpwl = vector(4*ncyc + 2)*0
let dbpwl[1] = vsup
let k = 0
while k < ncyc
  let tk = start[k]
  let tm = start[k] + period[k]/2
  let ckpwl[8*k + 2] = tk
  let ckpwl[8*k + 4] = tk + 1n
  let ckpwl[8*k + 5] = vsup
  let ckpwl[8*k + 6] = tm
  let ckpwl[8*k + 7] = vsup
  let ckpwl[8*k + 8] = tm + 1n
  let last = 0
  if k > 0
    let last = dval[k - 1]
  end
  let tk = start[k] + period[k]/4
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
let tk = start[kc] + 0.6*period[kc]
let kppwl = vector(6)
let kppwl[0] = 0
let kppwl[1] = vc + kick/2
let kppwl[2] = tk
let kppwl[3] = vc + kick/2
let kppwl[4] = tk + 1n
let kppwl[5] = vc - kick/2
let knpwl = 2*vc - kppwl
let knpwl[0] = 0
let knpwl[2] = tk
let knpwl[4] = tk + 1n
alter @vclk[pwl] = ckpwl
alter @vd[pwl] = dpwl
alter @vdb[pwl] = dbpwl
alter @vkp[pwl] = kppwl
alter @vkn[pwl] = knpwl

* RUN
* int1 loses about 1e-3 of its output at each toggle, 1.2 fC at 150 mV, so each toggle must
* start near zero output, and the levels after the power-up sat 95 mV off the D pattern's in the
* matched circuit at tt (extracted). The transient therefore stops in phase 2 four cycles before
* each toggle, reads int1's output and sets the input for one cycle so that the toggle cycle
* starts near zero. int1 moves by a quarter of its input a cycle.
let out = 0
let tstop = start[ncyc] + 1n
let toggles = vector(2)
let toggles[0] = t1
let toggles[1] = t2
let tset = start[t1 - 4] + 0.8*period[t1 - 4]
stop when time > $&tset
tran 1n $&tstop 0 4n
let i = 0
while i < 2
  let tg = toggles[i]
  let tk = start[tg - 4] - 1n
  let lk = 1e9
  let out = v(o1p) - v(o1n)
  meas tran lk find out at=$&tk
  if lk > 1e8
    echo "error: the output before toggle $&i did not run"
    quit 1
  end
  let vcorr = -4*lk
  if abs(vcorr) > vref
    let vcorr = vref*vcorr/abs(vcorr)
  end
  let vpos = vc + vcorr/2
  let vneg = vc - vcorr/2
  alter vip dc = $&vpos
  alter vin dc = $&vneg
  delete all
  let tset = start[tg - 3] + 0.8*period[tg - 3]
  stop when time > $&tset
  resume
  alter vip dc = $&vc
  alter vin dc = $&vc
  delete all
  if i = 0
    let tset = start[t2 - 4] + 0.8*period[t2 - 4]
    stop when time > $&tset
  end
  resume
  let i = i + 1
end

* CS1
let qcs = 1e9
meas tran qcs integ i(vcs) from=0.1u to=0.9u
if qcs > 1e8
  echo "error: the Cs1 copy's charge did not run"
  quit 1
end
let cs1 = abs(qcs)
if cs1 < 1.5p or cs1 > 2.5p
  echo "error: Cs1 reads $&cs1 F"
  quit 1
end

* SAMPLES
* Output at the end of each real cycle's phase 2, 1 ns before the next cycle, and the chopper
* state and D in the middle of every cycle's phase 2.
let out = v(o1p) - v(o1n)
let level = vector(ncyc + 1)*0
let state = vector(ncyc)*0
let k = 0
while k < ncyc
  let tk = start[k] + 0.75*period[k]
  let chopk = 1e9
  let dk = 1e9
  meas tran chopk find v(c1) at=$&tk
  meas tran dk find v(d) at=$&tk
  if chopk > 1e8 or dk > 1e8
    echo "error: the chopper or D sample of cycle $&k did not run"
    quit 1
  end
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
  let expect = 1
  if k >= t1 and k < t2
    let expect = 0
  end
  if state[k] <> expect
    echo "error: C1 in cycle $&k is not the counter's, toggles expected at cycles $&t1 and $&t2"
    quit 1
  end
  if real[k] > 0.5
    let tk = start[k + 1] - 1n
    let vk = 1e9
    meas tran vk find out at=$&tk
    if vk > 1e8
      echo "error: the output sample of cycle $&k did not run"
      quit 1
    end
    let level[k + 1] = vk
  end
  let k = k + 1
end

* JUMPS
* A toggle cycle's step less the mean step of the later cycles of the same D in the new chopper
* state is the toggle's charge over Ci1, with ota1's offset in that state taken out. Each
* toggle also moves the summing nodes by ota1's offset, which the pair cancels. The known
* charge's step is taken against the cycles two before and two after it.
let dstep = vector(ncyc)*0
let k = 1
while k < ncyc
  if real[k] > 0.5 and real[k - 1] > 0.5
    let dstep[k] = level[k + 1] - level[k]
  end
  let k = k + 1
end
let jump1 = dstep[t1] - (dstep[t1 + 2] + dstep[t1 + 4])/2
let jump2 = dstep[t2] - (dstep[t2 + 2] + dstep[t2 + 6])/2
let jumpk = dstep[kc] - (dstep[kc - 2] + dstep[kc + 2])/2

* GAIN
* Each window's two D classes after the toggle give the step per volt at the input, signed as
* in int1_chop_offset, so that a positive reading is a positive input offset.
let zero1 = (dstep[t1 + 1] + dstep[t1 + 3])/2
let one1 = (dstep[t1 + 2] + dstep[t1 + 4])/2
if dval[t1 + 1] > 0.5
  let zero1 = (dstep[t1 + 2] + dstep[t1 + 4])/2
  let one1 = (dstep[t1 + 1] + dstep[t1 + 3])/2
end
let zero2 = (dstep[t2 + 1] + dstep[t2 + 3] + dstep[t2 + 5])/3
let one2 = (dstep[t2 + 2] + dstep[t2 + 6])/2
if dval[t2 + 1] > 0.5
  let zero2 = (dstep[t2 + 2] + dstep[t2 + 6])/2
  let one2 = (dstep[t2 + 1] + dstep[t2 + 3] + dstep[t2 + 5])/3
end
let gain = (zero1 - one1 + zero2 - one2)/(4*vref)
if gain < 0.15 or gain > 0.35
  echo "error: int1's step reads a gain of $&gain"
  quit 1
end

* RESULTS
let x1 = level[t1]
let x2 = level[t2]
let cs1pf = 1e12*cs1
echo "levels at the toggles $&x1 V and $&x2 V, gain $&gain, Cs1 $&cs1pf pF"
let q1 = 1e15*cs1*jump1/gain
let q2 = 1e15*cs1*jump2/gain
echo "toggle charges $&q1 fC (C1 falling) and $&q2 fC (C1 rising)"
let charge = q1 + q2
let residual = 1e3*charge/(64*cs1pf)
let kread = 1e15*cs1*jumpk/gain
let kerr = 100*(kread/(1e15*qknown) - 1)
echo "toggle_charge_fc = $&charge"
echo "chop_residual_uv = $&residual"
echo "known_charge_fc = $&kread"
echo "known_err_pct = $&kerr"
.endc
.end
