* int1_settle: first integrator with int2 as load, D forced, largest step of each sign
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice

* Two copies run the same cycle sequence. After the hold cycles the reference copy is clocked
* four times slower, so its outputs at the end of each integrating phase are the settled values.
.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48
.param nhold = 40

* STIMULUS
* Cycles 1 to 40 hold (D = DB = 0, input shorted) while the common modes settle. The next four
* preset int1 negative, then comes the positive step, six presets positive and the negative
* step. Controls change a quarter period before their cycle. Event times are written as
* cycle counts x and placed at t0 + n*tc + (x - n)*s*tc.
.subckt stimulus clk d db short vip vin vdd tc=390.625n t0=2u n=12 s=1 vs=0.48 vc=0.9
VCKA cka 0 pulse(0 {vdd} {t0} 1n 1n {tc/2 - 1n} {tc} {n})
VCKB ck cka pulse(0 {vdd} {t0 + n*tc} 1n 1n {s*tc/2 - 1n} {s*tc})
RCLK ck clk 50
VD dd 0 pwl(0 0 {t0 + n*tc} 0 {t0 + n*tc + 1n} {vdd} {t0 + n*tc + 4*s*tc} {vdd}
+ {t0 + n*tc + 4*s*tc + 1n} 0 {t0 + n*tc + 11*s*tc} 0 {t0 + n*tc + 11*s*tc + 1n} {vdd})
RD dd d 1k
VDB ddb 0 pwl(0 0 {t0 + n*tc + 4*s*tc} 0 {t0 + n*tc + 4*s*tc + 1n} {vdd}
+ {t0 + n*tc + 11*s*tc} {vdd} {t0 + n*tc + 11*s*tc + 1n} 0)
RDB ddb db 1k
VSH sh 0 pwl(0 {vdd} {t0 + n*tc + 3.75*s*tc} {vdd} {t0 + n*tc + 3.75*s*tc + 1n} 0
+ {t0 + n*tc + 4.75*s*tc} 0 {t0 + n*tc + 4.75*s*tc + 1n} {vdd}
+ {t0 + n*tc + 10.75*s*tc} {vdd} {t0 + n*tc + 10.75*s*tc + 1n} 0)
RSH sh short 1k
VIP ip 0 pwl(0 {vc + vs/2} {t0 + n*tc + 10.75*s*tc} {vc + vs/2} {t0 + n*tc + 10.75*s*tc + 1n} {vc - vs/2})
RIP ip vip 1k
VIN in 0 pwl(0 {vc - vs/2} {t0 + n*tc + 10.75*s*tc} {vc - vs/2} {t0 + n*tc + 10.75*s*tc + 1n} {vc + vs/2})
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

XSD clk d db short vip vin vdd stimulus tc={tclk} t0={tstart} n={nhold} s=1 vs={vstep} vc={vcm}
XDUT clk d db short vip vin refp refn cm vdd copy
XSR clkr dr dbr shortr vipr vinr vdd stimulus tc={tclk} t0={tstart} n={nhold} s=4 vs={vstep} vc={vcm}
XREF clkr dr dbr shortr vipr vinr refp refn cm vdd copy

.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(xref.o1p) v(xref.o1n)
tran 1n 36.5u

* END OF THE INTEGRATING PHASE
* The sample is taken 1 ns before CLK rises, a little ahead of the real end of phase 2.
let tc = 390.625n
let tbase = 2u + 40*tc
let diff = v(xdut.o1p) - v(xdut.o1n)
let diffr = v(xref.o1p) - v(xref.o1n)
let tpreset1 = tbase + 4*tc - 1n
let tstep1 = tbase + 5*tc - 1n
let tpreset2 = tbase + 11*tc - 1n
let tstep2 = tbase + 12*tc - 1n
let rpreset1 = tbase + 4*4*tc - 1n
let rstep1 = tbase + 4*5*tc - 1n
let rpreset2 = tbase + 4*11*tc - 1n
let rstep2 = tbase + 4*12*tc - 1n
let vpos = 1e9
let vposr = 1e9
let vposr0 = 1e9
let vneg = 1e9
let vnegr = 1e9
let vnegr0 = 1e9
meas tran vpos find diff at=$&tstep1
meas tran vposr find diffr at=$&rstep1
meas tran vposr0 find diffr at=$&rpreset1
meas tran vneg find diff at=$&tstep2
meas tran vnegr find diffr at=$&rstep2
meas tran vnegr0 find diffr at=$&rpreset2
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
