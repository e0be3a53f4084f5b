First integrator settling with int2 as load, D forced, largest step of each sign
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clkgen.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/benches/ibias_mirror.inc

* Each state runs two copies of the same cycle sequence at the same rate. The reference copy
* has the integrating phase of each step cycle, and the phase 1 after it, held a period longer,
* so its outputs at the ends of those phases are the settled ones. Each copy's step is read from
* its own preset. The first run holds CHOP low (C1 high). The second raises CHOP before the clock
* starts, so the choppers toggle at the start of every cycle, the two steps fall in opposite
* chopper states, and int2 samples int1 just after a toggle.
.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48
.param nhold = 16
.param textra = {tclk}
.param chopon = 0
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam hold = {textra}
.csparam nh = {nhold}
.csparam vhalf = {vdd/2}

* STIMULUS
* Cycles 1 to nh hold with the input shorted while the common modes settle. D and DB take turns
* there, so the bottom plates stay driven and int1 stays near zero; with both low the plates
* float in phase 2, and the extracted int1's unequal plate parasitics walked it to a rail before
* the presets. The next six cycles preset int1 to its negative swing limit, cycle nh + 7 is the
* positive step, the next eight preset it to the positive limit and cycle nh + 16 is the
* negative step. Each step starts at the limit that its first kick drives the output towards.
* SHORT and the input change a quarter period before their cycle. D and DB change a quarter
* period into it, in phase 1 after CLKQ, as the quantizer's do: switched on the CLK edge they
* reached FD and FN while P2 was still high, and moved the bottom plates before the top plates
* had left the summing nodes. Phase 2 of each step cycle and the phase
* 1 after it last dt longer, and every later edge moves with them.
.subckt stimulus clk d db short chop vip vin vdd tc=390.625n t0=2u nh=16 dt=0 vs=0.48 vc=0.9 on=0
VCKA cka 0 pulse(0 {vdd} {t0} 1n 1n {tc/2 - 1n} {tc} {nh + 7})
VCKB ckb cka pulse(0 {vdd} {t0 + (nh + 7)*tc + dt} 1n 1n {tc/2 + dt - 1n} {2*tc} 1)
VCKC ckc ckb pulse(0 {vdd} {t0 + (nh + 8)*tc + 2*dt} 1n 1n {tc/2 - 1n} {tc} 8)
VCKD ckd ckc pulse(0 {vdd} {t0 + (nh + 16)*tc + 3*dt} 1n 1n {tc/2 + dt - 1n} {2*tc} 1)
VCKE ck ckd pulse(0 {vdd} {t0 + (nh + 17)*tc + 4*dt} 1n 1n {tc/2 - 1n} {tc})
RCLK ck clk 50
VDH ddh 0 pulse(0 {vdd} {t0 + tc/4} 1n 1n {tc - 2n} {2*tc} {nh/2})
VD dd ddh pwl(0 0 {t0 + (nh + 0.25)*tc} 0 {t0 + (nh + 0.25)*tc + 1n} {vdd} {t0 + (nh + 6.25)*tc} {vdd}
+ {t0 + (nh + 6.25)*tc + 1n} 0 {t0 + (nh + 15.25)*tc + 2*dt} 0 {t0 + (nh + 15.25)*tc + 2*dt + 1n} {vdd})
RD dd d 1k
VDBH ddbh 0 pulse(0 {vdd} {t0 + 1.25*tc} 1n 1n {tc - 2n} {2*tc} {nh/2})
VDB ddb ddbh pwl(0 0 {t0 + (nh + 6.25)*tc} 0 {t0 + (nh + 6.25)*tc + 1n} {vdd} {t0 + (nh + 15.25)*tc + 2*dt} {vdd}
+ {t0 + (nh + 15.25)*tc + 2*dt + 1n} 0)
RDB ddb db 1k
VSH sh 0 pwl(0 {vdd} {t0 + (nh + 5.75)*tc} {vdd} {t0 + (nh + 5.75)*tc + 1n} 0 {t0 + (nh + 6.75)*tc} 0
+ {t0 + (nh + 6.75)*tc + 1n} {vdd} {t0 + (nh + 14.75)*tc + 2*dt} {vdd} {t0 + (nh + 14.75)*tc + 2*dt + 1n} 0)
RSH sh short 1k
VIP ip 0 pwl(0 {vc + vs/2} {t0 + (nh + 14.75)*tc + 2*dt} {vc + vs/2} {t0 + (nh + 14.75)*tc + 2*dt + 1n} {vc - vs/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vc - vs/2} {t0 + (nh + 14.75)*tc + 2*dt} {vc - vs/2} {t0 + (nh + 14.75)*tc + 2*dt + 1n} {vc + vs/2})
RIN in vin 1k
* CHOP rises once the supply is up, while CLK is still low, so the first toggle opens cycle 1.
VCH ch 0 pwl(0 0 {t0 - 0.5u} 0 {t0 - 0.5u + 1n} {on*vdd})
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

* DEVICE UNDER TEST AND REFERENCE COPY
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

XSD clk d db short chop vip vin vdd stimulus tc={tclk} t0={tstart} nh={nhold} vs={vstep} vc={vcm} on={chopon}
XDUT clk d db short chop vip vin refp refn cm vdd copy
XSR clkr dr dbr shortr chopr vipr vinr vdd stimulus tc={tclk} t0={tstart} nh={nhold} dt={textra}
+ vs={vstep} vc={vcm} on={chopon}
XREF clkr dr dbr shortr chopr vipr vinr refp refn cm vdd copy

* At the default reltol of 1e-3 a time step of half a nanosecond now and then crossed the edges
* of clkgen's chopper toggle and left its latch in the other state, so a copy skipped a toggle.
.options klu reltol=1e-4
.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xref.o1p) v(xref.o1n) v(xdut.c1) v(xref.c1)
let tpreset1 = tbegin + (nh + 6)*tc - 1n
let tstep1 = tbegin + (nh + 7)*tc - 1n
let tsample1 = tstep1 + tc/2
let tpreset2 = tbegin + (nh + 15)*tc - 1n
let tstep2 = tbegin + (nh + 16)*tc - 1n
let tsample2 = tstep2 + tc/2
let rstep1 = tstep1 + hold
let rsample1 = tsample1 + 2*hold
let rpreset2 = tpreset2 + 2*hold
let rstep2 = tstep2 + 3*hold
let rsample2 = tsample2 + 4*hold
let tstop = rsample2 + 2n

* The two runs take 659 s together at ss_cold on the schematic.
foreach state 0 1
  if $state = 1
    alterparam chopon = 1
    reset
  end
  tran 1n $&tstop

  * END OF THE INTEGRATING PHASE
  * The sample is taken 1 ns before CLK rises, a little ahead of the real end of phase 2.
  let diff = v(xdut.o1p) - v(xdut.o1n)
  let diffr = v(xref.o1p) - v(xref.o1n)
  let vpos0 = 1e9
  let vpos = 1e9
  let rpos0 = 1e9
  let rpos = 1e9
  let vneg0 = 1e9
  let vneg = 1e9
  let rneg0 = 1e9
  let rneg = 1e9
  let vpos1 = 1e9
  let vneg1 = 1e9
  let rpos1 = 1e9
  let rneg1 = 1e9
  let c1pos = 1e9
  let c1neg = 1e9
  let rc1pos = 1e9
  let rc1neg = 1e9
  meas tran vpos0 find diff at=$&tpreset1
  meas tran vpos find diff at=$&tstep1
  meas tran rpos0 find diffr at=$&tpreset1
  meas tran rpos find diffr at=$&rstep1
  meas tran vneg0 find diff at=$&tpreset2
  meas tran vneg find diff at=$&tstep2
  meas tran rneg0 find diffr at=$&rpreset2
  meas tran rneg find diffr at=$&rstep2
  meas tran vpos1 find diff at=$&tsample1
  meas tran vneg1 find diff at=$&tsample2
  meas tran rpos1 find diffr at=$&rsample1
  meas tran rneg1 find diffr at=$&rsample2
  meas tran c1pos find v(xdut.c1) at=$&tstep1
  meas tran c1neg find v(xdut.c1) at=$&tstep2
  meas tran rc1pos find v(xref.c1) at=$&rstep1
  meas tran rc1neg find v(xref.c1) at=$&rstep2
  let worst = max(max(max(abs(vpos0), abs(vpos)), max(abs(rpos0), abs(rpos))), max(max(abs(vneg0), abs(vneg)), max(abs(rneg0), abs(rneg))))
  let worst = max(worst, max(max(abs(vpos1), abs(vneg1)), max(abs(c1pos), abs(c1neg))))
  let worst = max(worst, max(abs(rc1pos), abs(rc1neg)))
  let worst = max(worst, max(abs(rpos1), abs(rneg1)))
  if worst > 1e8
    echo "error: a sample of the settling run did not run"
    quit 1
  end
  let steppos = rpos - rpos0
  let stepneg = rneg - rneg0
  echo "chop $state: C1 at $&c1pos V in the positive step, $&c1neg V in the negative step"
  if abs(c1pos - rc1pos) gt vhalf | abs(c1neg - rc1neg) gt vhalf
    echo "error: the two copies met a step in opposite chopper states"
    quit 1
  end
  echo "preset_pos_v = $&vpos0"
  echo "step_pos_v = $&steppos"
  echo "preset_neg_v = $&vneg0"
  echo "step_neg_v = $&stepneg"
  let errpos = 100*abs((vpos - vpos0 - steppos)/steppos)
  let errneg = 100*abs((vneg - vneg0 - stepneg)/stepneg)
  echo "err_pct = $&errpos"
  echo "err_pct = $&errneg"

  * END OF THE NEXT PHASE 1
  * int2 samples int1 at the end of the phase 1 after each step, in chop mode just after a
  * chopper toggle. Its distance from the reference's held phase 1 is printed as a share of the
  * step, each from its own preset.
  let errpos1 = 100*abs((vpos1 - vpos0 - (rpos1 - rpos0))/steppos)
  let errneg1 = 100*abs((vneg1 - vneg0 - (rneg1 - rneg0))/stepneg)
  echo "sampled_err_pct = $&errpos1"
  echo "sampled_err_pct = $&errneg1"
end
.endc
.end
