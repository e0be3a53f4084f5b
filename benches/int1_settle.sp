* int1_settle: first integrator with int2 as load, D forced, largest step of each sign
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice

* Two copies run the same cycle sequence. The reference copy is clocked four times slower,
* so its outputs at the end of each integrating phase are the settled values.
.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48

* STIMULUS
* Cycles 1-40 hold (D = DB = 0, input shorted) while the common modes settle. Cycles 41-44
* preset int1 to -0.6 V, cycle 45 is the positive step, cycles 46-51 preset +0.57 V and
* cycle 52 is the negative step. Controls change a quarter period before their cycle.
.subckt stimulus clk d db short vip vin vdd tc=390.625n t0=2u vs=0.48 vc=0.9
VCLK ck 0 pulse(0 {vdd} {t0} 1n 1n {tc/2 - 1n} {tc})
RCLK ck clk 50
VD dd 0 pwl(0 0 {t0 + 40*tc} 0 {t0 + 40*tc + 1n} {vdd} {t0 + 44*tc} {vdd} {t0 + 44*tc + 1n} 0
+ {t0 + 51*tc} 0 {t0 + 51*tc + 1n} {vdd})
RD dd d 1k
VDB ddb 0 pwl(0 0 {t0 + 44*tc} 0 {t0 + 44*tc + 1n} {vdd} {t0 + 51*tc} {vdd} {t0 + 51*tc + 1n} 0)
RDB ddb db 1k
VSH sh 0 pwl(0 {vdd} {t0 + 43.75*tc} {vdd} {t0 + 43.75*tc + 1n} 0 {t0 + 44.75*tc} 0
+ {t0 + 44.75*tc + 1n} {vdd} {t0 + 50.75*tc} {vdd} {t0 + 50.75*tc + 1n} 0)
RSH sh short 1k
VIP ip 0 pwl(0 {vc + vs/2} {t0 + 50.75*tc} {vc + vs/2} {t0 + 50.75*tc + 1n} {vc - vs/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vc - vs/2} {t0 + 50.75*tc} {vc - vs/2} {t0 + 50.75*tc + 1n} {vc + vs/2})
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
XSR clkr dr dbr shortr vipr vinr vdd stimulus tc={4*tclk} t0={tstart} vs={vstep} vc={vcm}
XREF clkr dr dbr shortr vipr vinr refp refn cm vdd copy

.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xref.o1p) v(xref.o1n)
tran 1n 84u

let tc = 390.625n
let diff = v(xdut.o1p) - v(xdut.o1n)
let diffr = v(xref.o1p) - v(xref.o1n)

* END OF THE INTEGRATING PHASE
* The sample is taken 1 ns before CLK rises, a little ahead of the real end of phase 2.
let t44 = 2u + 44*tc - 1n
let t45 = 2u + 45*tc - 1n
let t51 = 2u + 51*tc - 1n
let t52 = 2u + 52*tc - 1n
let r44 = 2u + 4*44*tc - 1n
let r45 = 2u + 4*45*tc - 1n
let r51 = 2u + 4*51*tc - 1n
let r52 = 2u + 4*52*tc - 1n
let vpos = 1e9
let vposr = 1e9
let vposr0 = 1e9
let vneg = 1e9
let vnegr = 1e9
let vnegr0 = 1e9
meas tran vpos find diff at=$&t45
meas tran vposr find diffr at=$&r45
meas tran vposr0 find diffr at=$&r44
meas tran vneg find diff at=$&t52
meas tran vnegr find diffr at=$&r52
meas tran vnegr0 find diffr at=$&r51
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
