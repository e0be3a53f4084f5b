Quantizer decision time for a 1 mV input, clocked by clkgen

.param period=390.625n
.param vbig=20m
.param vsmall=1m

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 500
Vshort short 0 0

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
Xq inp inn clkq d db vdd 0 quant
Xc clk d db short p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb vdd 0 clkgen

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

.tran 0.1n {4.2*period}
.save v(clkq) v(d) v(db) v(vdd)

.control
set num_threads=1
run
let half = vecmax(v(vdd))/2
let period = 390.625e-9
let tw1 = 1.5*period - 20e-9
let tw3 = 3.5*period - 20e-9

* DECISION TIMES
meas tran tpos trig v(clkq) val=$&half rise=1 td=$&tw1 targ v(d) val=$&half rise=1 td=$&tw1
meas tran tneg trig v(clkq) val=$&half rise=1 td=$&tw3 targ v(db) val=$&half rise=1 td=$&tw3

* D AND DB NEVER BOTH HIGH
let lower = (v(d) + v(db) - abs(v(d) - v(db)))/2
let dr1_worst = vecmax(lower)
if dr1_worst > half
  echo "Error: D and DB both high, min(D, DB) reached $&dr1_worst V"
else
  let t_pos = tpos*1e9
  let t_neg = tneg*1e9
  echo "t_ns = $&t_pos"
  echo "t_ns = $&t_neg"
end
.endc

.end
