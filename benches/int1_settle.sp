First integrator settling with int2 as load, D forced, largest step of each sign
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clkgen.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/int2.spice

* Three copies run the same cycle sequence at the same rate. Each reference copy has the
* integrating phase of one step cycle held 3 periods longer, so its output at the end of that
* phase is the settled value.
.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48
.param textra = {3*tclk}
.csparam tc = {tclk}
.csparam tbegin = {tstart}
.csparam hold = {textra}

* STIMULUS
* Cycles 1 to 40 hold with the input shorted while the common modes settle. D and DB take turns
* there, so the bottom plates stay driven and int1 stays near zero; with both low the plates
* float in phase 2, and the extracted int1's unequal plate parasitics walked it to a rail before
* the presets. Cycles 41 to 46
* preset int1 to its negative swing limit, cycle 47 is the positive step, cycles 48 to 55 preset
* it to the positive limit and cycle 56 is the negative step. Each step starts at the limit that
* its first kick drives the output towards. Controls change a quarter period before their
* cycle. The clock edge that ends cycle k is delayed by dt, and later controls are not moved
* because nothing after a held phase is read.
.subckt stimulus clk d db short vip vin vdd tc=390.625n t0=2u k=1000 dt=0 vs=0.48 vc=0.9
VCKA cka 0 pulse(0 {vdd} {t0} 1n 1n {tc/2 - 1n} {tc} {k})
VCKB ck cka pulse(0 {vdd} {t0 + k*tc + dt} 1n 1n {tc/2 - 1n} {tc})
RCLK ck clk 50
VDH ddh 0 pulse(0 {vdd} {t0} 1n 1n {tc - 2n} {2*tc} 20)
VD dd ddh pwl(0 0 {t0 + 40*tc} 0 {t0 + 40*tc + 1n} {vdd} {t0 + 46*tc} {vdd} {t0 + 46*tc + 1n} 0
+ {t0 + 55*tc} 0 {t0 + 55*tc + 1n} {vdd})
RD dd d 1k
VDBH ddbh 0 pulse(0 {vdd} {t0 + tc} 1n 1n {tc - 2n} {2*tc} 20)
VDB ddb ddbh pwl(0 0 {t0 + 46*tc} 0 {t0 + 46*tc + 1n} {vdd} {t0 + 55*tc} {vdd} {t0 + 55*tc + 1n} 0)
RDB ddb db 1k
VSH sh 0 pwl(0 {vdd} {t0 + 45.75*tc} {vdd} {t0 + 45.75*tc + 1n} 0 {t0 + 46.75*tc} 0
+ {t0 + 46.75*tc + 1n} {vdd} {t0 + 54.75*tc} {vdd} {t0 + 54.75*tc + 1n} 0)
RSH sh short 1k
VIP ip 0 pwl(0 {vc + vs/2} {t0 + 54.75*tc} {vc + vs/2} {t0 + 54.75*tc + 1n} {vc - vs/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vc - vs/2} {t0 + 54.75*tc} {vc - vs/2} {t0 + 54.75*tc + 1n} {vc + vs/2})
RIN in vin 1k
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
.subckt copy clk d db short vip vin refp refn cm vdd
IBIAS vdd ibias {ibias}
XBIAS ibias vbn vbnc vbp vbpc vdd 0 bias
XCLK clk d db short p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb vdd 0 clkgen
XINT1 vip vin o1p o1n trp trn refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb si sib ss ssb fd fdb fn fnb
+ vbn vbnc vbp vbpc vdd 0 int1
* Code 63 switches the whole trim array, its largest load on the summing nodes.
XTRIM vdd vdd vdd vdd vdd vdd refp refn p1 p1b p2 p2b trp trn vdd 0 trimdac
XINT2 o1p o1n o2p o2n refp refn cm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb fd fdb fn fnb
+ vbn vbnc vbp vbpc vdd 0 int2
CQP o2p 0 20f
CQN o2n 0 20f
.ends copy

XSD clk d db short vip vin vdd stimulus tc={tclk} t0={tstart} vs={vstep} vc={vcm}
XDUT clk d db short vip vin refp refn cm vdd copy
XSA clka da dba shorta vipa vina vdd stimulus tc={tclk} t0={tstart} k=47 dt={textra} vs={vstep} vc={vcm}
XREFA clka da dba shorta vipa vina refp refn cm vdd copy
XSB clkb db_ dbb shortb vipb vinb vdd stimulus tc={tclk} t0={tstart} k=56 dt={textra} vs={vstep} vc={vcm}
XREFB clkb db_ dbb shortb vipb vinb refp refn cm vdd copy

.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xrefa.o1p) v(xrefa.o1n) v(xrefb.o1p) v(xrefb.o1n)
tran 1n 25.2u

* END OF THE INTEGRATING PHASE
* The sample is taken 1 ns before CLK rises, a little ahead of the real end of phase 2.
let diff = v(xdut.o1p) - v(xdut.o1n)
let diffa = v(xrefa.o1p) - v(xrefa.o1n)
let diffb = v(xrefb.o1p) - v(xrefb.o1n)
let tpreset1 = tbegin + 46*tc - 1n
let tstep1 = tbegin + 47*tc - 1n
let tpreset2 = tbegin + 55*tc - 1n
let tstep2 = tbegin + 56*tc - 1n
let rstep1 = tstep1 + hold
let rstep2 = tstep2 + hold
let vpos = 1e9
let vposr = 1e9
let vposr0 = 1e9
let vneg = 1e9
let vnegr = 1e9
let vnegr0 = 1e9
meas tran vpos find diff at=$&tstep1
meas tran vposr find diffa at=$&rstep1
meas tran vposr0 find diff at=$&tpreset1
meas tran vneg find diff at=$&tstep2
meas tran vnegr find diffb at=$&rstep2
meas tran vnegr0 find diff at=$&tpreset2
if vpos gt 1e8 or vposr gt 1e8 or vposr0 gt 1e8 or vneg gt 1e8 or vnegr gt 1e8 or vnegr0 gt 1e8
  echo "error: a sample of the settling run did not run"
  quit 1
end
let steppos = vposr - vposr0
let stepneg = vnegr - vnegr0
echo "preset_pos_v = $&vposr0"
echo "step_pos_v = $&steppos"
echo "preset_neg_v = $&vnegr0"
echo "step_neg_v = $&stepneg"
let errpos = 100*abs((vpos - vposr)/steppos)
let errneg = 100*abs((vneg - vnegr)/stepneg)
echo "err_pct = $&errpos"
echo "err_pct = $&errneg"
.endc
.end
