First integrator's largest positive step with int2 as load, for the model's slew rate and time constant
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clkgen.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/benches/ibias_mirror.inc

.param tclk = 390.625n
.param tstart = 2u
.param vstep = 0.48
.param nhold = 16
.param tsave = {tstart + (nhold + 6)*tclk}
.param tend = {tstart + (nhold + 7)*tclk + 5n}
.csparam tsavec = {tsave}
.csparam tendc = {tend}

* STIMULUS
* Cycles 1 to nhold hold the input shorted with D and DB taking turns, so int1 stays near zero
* while the common modes settle. The next six cycles hold D high and preset int1 to its
* negative limit, and the last cycle samples +vstep with D low, the largest positive step, the
* one that int1_settle judges. Controls change a quarter period before their cycle.
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 0.5
VCLK ck 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
RCLK ck clk 50
VDH ddh 0 pulse(0 {vdd} {tstart} 1n 1n {tclk - 2n} {2*tclk} {nhold/2})
VD dd ddh pwl(0 0 {tstart + (nhold - 0.25)*tclk} 0 {tstart + (nhold - 0.25)*tclk + 1n} {vdd}
+ {tstart + (nhold + 5.75)*tclk} {vdd} {tstart + (nhold + 5.75)*tclk + 1n} 0)
RD dd d 1k
VDBH ddbh 0 pulse(0 {vdd} {tstart + tclk} 1n 1n {tclk - 2n} {2*tclk} {nhold/2})
VDB ddb ddbh pwl(0 0 {tstart + (nhold + 5.75)*tclk} 0 {tstart + (nhold + 5.75)*tclk + 1n} {vdd})
RDB ddb db 1k
VSH sh 0 pwl(0 {vdd} {tstart + (nhold + 5.75)*tclk} {vdd} {tstart + (nhold + 5.75)*tclk + 1n} 0)
RSH sh short 1k
RCHOP chop 0 1k
RPD pd 0 1k
VIP ip 0 {vcm + vstep/2}
RIP ip vip 1k
VIN in 0 {vcm - vstep/2}
RIN in vin 1k

* REFERENCES
VREFP refpsrc 0 {vrefp}
RREFP refpsrc refp 10
CREFP refp 0 1n
VREFN refnsrc 0 {vrefn}
RREFN refnsrc refn 10
CREFN refn 0 1n
VCM cmsrc 0 {vcm}
RCM cmsrc cm 10
CCM cm 0 1n

* INTEGRATORS
XIB ibias vdd ibias_mirror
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

.options klu
.control
set num_threads=1
save o1p o1n p2 clk
tran 0.5n $&tendc $&tsavec
let diff = v(o1p) - v(o1n)
wrdata step.txt diff v(p2) v(clk)
.endc
.end
