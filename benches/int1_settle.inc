* The settling benches of int1 share this part. Each step cycle holds its phase 1 and its phase 2
* a period longer, and every later edge moves with them. Up to a held phase's normal end the copy
* passes through the same states as one whose phase is not held, so it is read there and again at
* the held end, which gives the settled value. Phase 2 then starts from a settled phase 1, which
* moved err_pct by at most 0.0013% against a second copy with no phase held (both benches at
* ss_cold, extracted int1).
.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48
.param textra = {tclk}
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam hold = {textra}
.csparam kp = {kpos}
.csparam kn = {kneg}
.csparam chopped = {chopon}
.csparam vhalf = {vdd/2}

* STIMULUS
* Up to cycle kp - 7 the input is shorted while the common modes settle, and D and DB take turns, so
* the bottom plates stay driven and int1 stays near zero; with both low the plates float in
* phase 2, and the extracted int1's unequal plate parasitics walked it to a rail before the
* presets. Six cycles then preset int1 to its negative swing limit, cycle kp is the positive step
* (the input is sampled, DB high), D and DB take turns again, np cycles preset int1 to the
* positive limit, and cycle kn is the negative step. Each step starts from the limit opposite to
* its own direction.
* SHORT and the input change a quarter period before their cycle. D and DB change a quarter
* period into it, in phase 1 after CLKQ, as the quantizer's do: switched on the CLK edge they
* reached FD and FN while P2 was still high, and moved the bottom plates before the top plates
* had left the summing nodes.
.subckt stimulus clk d db short chop vip vin vdd tc=390.625n t0=2u dt=0 vs=0.48 vc=0.9 on=0 tch=0
+ kp=23 kn=32 np=8
.param turns = {kn - np - 1 - kp}

* clock, with phases 1 and 2 of cycles kp and kn held by dt
VCKA cka 0 pulse(0 {vdd} {t0} 1n 1n {tc/2 - 1n} {tc} {kp - 1})
VCKB ckb cka pulse(0 {vdd} {t0 + (kp - 1)*tc} 1n 1n {tc/2 + dt - 1n} {4*tc} 1)
VCKC ckc ckb pulse(0 {vdd} {t0 + kp*tc + 2*dt} 1n 1n {tc/2 - 1n} {tc} {kn - kp - 1})
VCKD ckd ckc pulse(0 {vdd} {t0 + (kn - 1)*tc + 2*dt} 1n 1n {tc/2 + dt - 1n} {4*tc} 1)
VCKE ck ckd pulse(0 {vdd} {t0 + kn*tc + 4*dt} 1n 1n {tc/2 - 1n} {tc})
RCLK ck clk 50

* D: turns, presets and the negative step
VDA da 0 pulse(0 {vdd} {t0 + tc/4} 1n 1n {tc - 2n} {2*tc} {(kp - 7)/2})
VDB db2 da pulse(0 {vdd*min(turns, 1)} {t0 + (kp + 0.25)*tc + 2*dt} 1n 1n {tc - 2n} {2*tc} {max(turns/2, 1)})
VDP dd db2 pwl(0 0 {t0 + (kp - 6.75)*tc} 0 {t0 + (kp - 6.75)*tc + 1n} {vdd} {t0 + (kp - 0.75)*tc} {vdd}
+ {t0 + (kp - 0.75)*tc + 1n} 0 {t0 + (kn - 0.75)*tc + 2*dt} 0 {t0 + (kn - 0.75)*tc + 2*dt + 1n} {vdd})
RD dd d 1k

* DB: turns, the positive steps and the presets
VBA ba 0 pulse(0 {vdd} {t0 + 1.25*tc} 1n 1n {tc - 2n} {2*tc} {(kp - 7)/2})
VBB bb ba pulse(0 {vdd*min(turns, 1)} {t0 + (kp + 1.25)*tc + 2*dt} 1n 1n {tc - 2n} {2*tc} {max(turns/2, 1)})
VBS bs bb pwl(0 0 {t0 + (kp - 0.75)*tc} 0 {t0 + (kp - 0.75)*tc + 1n} {vdd} {t0 + (kp + 0.25)*tc + 2*dt} {vdd}
+ {t0 + (kp + 0.25)*tc + 2*dt + 1n} 0)
VBP ddb bs pwl(0 0 {t0 + (kn - np - 0.75)*tc + 2*dt} 0 {t0 + (kn - np - 0.75)*tc + 2*dt + 1n} {vdd}
+ {t0 + (kn - 0.75)*tc + 2*dt} {vdd} {t0 + (kn - 0.75)*tc + 2*dt + 1n} 0)
RDB ddb db 1k

* SHORT and the input
VSH sh 0 pwl(0 {vdd} {t0 + (kp - 1.25)*tc} {vdd} {t0 + (kp - 1.25)*tc + 1n} 0 {t0 + (kp - 0.25)*tc + 2*dt} 0
+ {t0 + (kp - 0.25)*tc + 2*dt + 1n} {vdd} {t0 + (kn - 1.25)*tc + 2*dt} {vdd} {t0 + (kn - 1.25)*tc + 2*dt + 1n} 0)
RSH sh short 1k
VIP ip 0 pwl(0 {vc + vs/2} {t0 + (kn - 1.25)*tc + 2*dt} {vc + vs/2} {t0 + (kn - 1.25)*tc + 2*dt + 1n} {vc - vs/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vc - vs/2} {t0 + (kn - 1.25)*tc + 2*dt} {vc - vs/2} {t0 + (kn - 1.25)*tc + 2*dt + 1n} {vc + vs/2})
RIN in vin 1k
VCH ch 0 pwl(0 0 {tch} 0 {tch + 1n} {on*vdd})
RCH ch chop 1k
.ends stimulus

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

* DEVICE UNDER TEST
.subckt copy clk d db short chop vip vin refp refn cm vdd
XIB ibias vdd ibias_mirror
RPD pd 0 1k
XBIAS ibias pd vbn vbnc vbp vbpc vdd 0 bias
XCLK clk d db short chop pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb
+ c1 c1b c2 c2b vdd 0 clkgen
XINT1 vip vin o1p o1n trp trn refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb si sib ss ssb fd fdb fn fnb c1 c1b c2 c2b
+ vbn vbnc vbp vbpc vdd 0 int1
* Code 63 switches the whole trim array, its largest load on the summing nodes.
XTRIM vdd vdd vdd vdd vdd vdd pd refp refn p1 p1b p2 p2b trp trn vdd 0 trimdac
XINT2 o1p o1n o2p o2n refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb fd fdb fn fnb
+ vbn vbnc vbp vbpc vdd 0 int2
CQP o2p 0 20f
CQN o2n 0 20f
.ends copy

XSD clk d db short chop vip vin vdd stimulus tc={tclk} t0={tstart} dt={textra} vs={vstep} vc={vcm}
+ on={chopon} tch={tchop} kp={kpos} kn={kneg} np={npreset}
XDUT clk d db short chop vip vin refp refn cm vdd copy

* At the default reltol of 1e-3 a time step of half a nanosecond now and then crossed the edges
* of clkgen's chopper toggle and left its latch in the other state, so a copy skipped a toggle.
.options klu reltol=1e-4
.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xdut.c1)

* READING TIMES
* Presets at the end of the phase 2 before each step cycle, then each phase of the step cycle at
* its normal end and at its held end, 1 ns before CLK changes.
let tpreset1 = tbegin + (kp - 1)*tc - 1n
let tsample1 = tpreset1 + tc/2
let tstep1 = tbegin + kp*tc + hold - 1n
let tpreset2 = tbegin + (kn - 1)*tc + 2*hold - 1n
let tsample2 = tpreset2 + tc/2
let tstep2 = tbegin + kn*tc + 3*hold - 1n
let tstop = tstep2 + hold + 2n
tran 1n $&tstop

let diff = v(xdut.o1p) - v(xdut.o1n)
let times = vector(10)
let times[0] = tpreset1
let times[1] = tsample1
let times[2] = tsample1 + hold
let times[3] = tstep1
let times[4] = tstep1 + hold
let times[5] = tpreset2
let times[6] = tsample2
let times[7] = tsample2 + hold
let times[8] = tstep2
let times[9] = tstep2 + hold
let level = vector(10)
let chopper = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let t = times[$k]
  let lv = 1e9
  let lc = 1e9
  meas tran lv find diff at=$&t
  meas tran lc find v(xdut.c1) at=$&t
  let level[$k] = lv
  let chopper[$k] = lc
end
if vecmax(abs(level)) > 1e8 | vecmax(abs(chopper)) > 1e8
  echo "error: a sample of the settling run did not run"
  quit 1
end

* CHOPPER STATE AT EACH STEP
* With CHOP high the choppers toggle at the start of each step cycle, into C1 low before the
* positive step and back before the negative one. With CHOP low C1 stays high.
let c1high = chopper gt vhalf
let expect = vector(10)*0 + 1
if chopped = 1
  let expect[1] = 0
  let expect[2] = 0
  let expect[3] = 0
  let expect[4] = 0
  let expect[5] = 0
end
let c1pos = chopper[3]
let c1neg = chopper[8]
echo "chop $&chopped: C1 at $&c1pos V in the positive step, $&c1neg V in the negative step"
if vecmax(abs(c1high - expect)) > 0
  echo "error: a step met the choppers in the wrong state"
  quit 1
end

* END OF THE INTEGRATING PHASE
let steppos = level[4] - level[0]
let stepneg = level[9] - level[5]
let preset_pos = level[0]
let preset_neg = level[5]
echo "preset_pos_v = $&preset_pos"
echo "step_pos_v = $&steppos"
echo "preset_neg_v = $&preset_neg"
echo "step_neg_v = $&stepneg"
let errpos = 100*abs((level[3] - level[4])/steppos)
let errneg = 100*abs((level[8] - level[9])/stepneg)
echo "err_pct = $&errpos"
echo "err_pct = $&errneg"

* END OF THE PHASE 1 BEFORE IT
* int2 samples int1 at the end of phase 1, in chop mode just after the toggle. The distance from
* the held phase 1 is printed as a share of the step that follows.
let errpos1 = 100*abs((level[1] - level[2])/steppos)
let errneg1 = 100*abs((level[6] - level[7])/stepneg)
echo "sampled_err_pct = $&errpos1"
echo "sampled_err_pct = $&errneg1"
.endc
