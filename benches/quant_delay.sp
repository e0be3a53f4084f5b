Quantizer decision time for a 1 mV input, clocked by clkgen

.param period=390.625n
.param vbig=20m
.param vsmall=1m

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vdq vdd vddq 0
Vclk clks 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 500
Vshort short 0 0
Rchop chop 0 1k
Rpd pd 0 1k

* INT2 OUTPUT
* Cycle 0 sets D low, cycle 1 decides +1 mV, cycle 2 sets D high, cycle 3 decides -1 mV.
* Steps fall in the middle of phase 2.
Vdiff diff 0 pwl(0 {-vbig} {1.25*period} {-vbig} {1.25*period+1n} {vsmall}
+ {2.25*period} {vsmall} {2.25*period+1n} {vbig}
+ {3.25*period} {vbig} {3.25*period+1n} {-vsmall})
Bp outp 0 v={vcm}+v(diff)/2
Bn outn 0 v={vcm}-v(diff)/2
Rop outp inp 3k
Ron outn inn 3k
Chp inp 0 2p
Chn inn 0 2p

* DEVICES UNDER TEST
Xq inp inn clkq d db vddq 0 quant
Xc clk d db short chop pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb c1 c1b c2 c2b vdd 0 clkgen

* LOADS
Cp1e p1e 0 0.3p
Cp1eb p1eb 0 0.3p
Cp2e p2e 0 0.3p
Cp2eb p2eb 0 0.3p
Cp1 p1 0 0.2p
Cp1b p1b 0 0.2p
Cp2 p2 0 0.2p
Cp2b p2b 0 0.2p
Csi si 0 0.15p
Csib sib 0 0.15p
Css ss 0 0.15p
Cssb ssb 0 0.15p
Cfd fd 0 0.15p
Cfdb fdb 0 0.15p
Cfn fn 0 0.15p
Cfnb fnb 0 0.15p
Cclkq clkq 0 10f
Cd d 0 10f
Cdb db 0 10f

.ic v(d)=0 v(db)={vdd}

.tran 0.02n {4.2*period}
.save v(clk) v(clkq) v(d) v(db) v(vdd) i(vdq)

.control
set num_threads=1
run
let half = vecmax(v(vdd))/2
let period = 390.625e-9
let tw1 = 1.5*period - 20e-9
let tw3 = 3.5*period - 20e-9
let tpre1 = 1.5*period
let tpre3 = 3.5*period
let tread1 = 1.5*period + 50e-9
let tread3 = 3.5*period + 50e-9

* D AND DB NEVER BOTH HIGH
let lower = (v(d) + v(db) - abs(v(d) - v(db)))/2
let both_high = vecmax(lower)
if both_high > half
  echo "Error: D and DB both high, min(D, DB) reached $&both_high V"
  quit 1
end

* PRESET, DECISION AND HOLD
* Each decision is read 50 ns after CLK and again at the end of the following phase 2,
* so D and DB must hold through reset. The CLK edge comes before CLKQ by clkgen's
* non-overlap delay, so a read at the CLK edge still sees the previous decision.
let thold1 = 2.5*period
let thold3 = 4.15*period
meas tran dpre1 find v(d) at=$&tpre1
meas tran dbpre1 find v(db) at=$&tpre1
meas tran dpost1 find v(d) at=$&tread1
meas tran dbpost1 find v(db) at=$&tread1
meas tran dhold1 find v(d) at=$&thold1
meas tran dbhold1 find v(db) at=$&thold1
meas tran dpre3 find v(d) at=$&tpre3
meas tran dbpre3 find v(db) at=$&tpre3
meas tran dpost3 find v(d) at=$&tread3
meas tran dbpost3 find v(db) at=$&tread3
meas tran dhold3 find v(d) at=$&thold3
meas tran dbhold3 find v(db) at=$&thold3
if dpre1 > half | dbpre1 < half | dpre3 < half | dbpre3 > half
  echo "Error: the preset cycle left the latch on the decision to be timed"
  quit 1
end
if dpost1 < half | dbpost1 > half | dpost3 > half | dbpost3 < half
  echo "Error: wrong decision, D = $&dpost1 and $&dpost3 V, DB = $&dbpost1 and $&dbpost3 V"
  quit 1
end
if dhold1 < half | dbhold1 > half | dhold3 > half | dbhold3 < half
  echo "Error: a decision was lost in reset"
  quit 1
end

* DECISION TIMES
* Timed from CLKQ, the quantizer's own clock, to the output that goes high.
let tpos = -1
let tneg = -1
let tclkpos = -1
let tclkneg = -1
meas tran tpos trig v(clkq) val=$&half rise=1 td=$&tw1 targ v(d) val=$&half rise=1 td=$&tw1
meas tran tneg trig v(clkq) val=$&half rise=1 td=$&tw3 targ v(db) val=$&half rise=1 td=$&tw3
meas tran tclkpos trig v(clk) val=$&half rise=1 td=$&tw1 targ v(d) val=$&half rise=1 td=$&tw1
meas tran tclkneg trig v(clk) val=$&half rise=1 td=$&tw3 targ v(db) val=$&half rise=1 td=$&tw3
if tpos <= 0 | tneg <= 0 | tclkpos <= 0 | tclkneg <= 0
  echo "Error: a decision-time measure did not run"
  quit 1
end

* SUPPLY CURRENT
meas tran iquant avg i(vdq) from=$&tpre1 to=$&tpre3

let t_pos = tpos*1e9
let t_neg = tneg*1e9
let t_clk_pos = tclkpos*1e9
let t_clk_neg = tclkneg*1e9
let iquant_ua = abs(iquant)*1e6
echo "t_ns = $&t_pos"
echo "t_ns = $&t_neg"
echo "t_clk_ns = $&t_clk_pos"
echo "t_clk_ns = $&t_clk_neg"
echo "iquant_ua = $&iquant_ua"
.endc

.end
