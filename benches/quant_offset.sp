Quantizer input offset by binary search on one mismatch sample

.param vdiff=0
.param dstart=0
.param period=390.625n
.param tedge=20n

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {tedge} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 500
Vshort short 0 0
Rchop chop 0 1k
Rpd pd 0 1k

* INT2 OUTPUT
Vp outp 0 {vcm+vdiff/2}
Vn outn 0 {vcm-vdiff/2}
Rop outp inp 3k
Ron outn inn 3k
Chp inp 0 2p
Chn inn 0 2p

* DEVICES UNDER TEST
Xq inp inn clkq d db vdd 0 quant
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

* The latch starts on the decision D = dstart, and CLK rises once, at tedge.
* Keep the time step at 0.1 ns. At 0.5 ns the nominal decision moved by 29 mV.
.ic v(d)={vdd*dstart} v(db)={vdd*(1-dstart)}

.tran 0.1n {tedge+45n}
.save v(d) v(db) v(vdd)

.control
set num_threads=1
let tpre = 20e-9
let tread = 60e-9

* BINARY SEARCH
* Twelve steps over +-50 mV leave 24 uV of resolution.
set lo = -50e-3
set hi = 50e-3
let step = 0
while step < 12
  let mid = ($lo + $hi)/2
  alterparam vdiff = $&mid
  reset
  run
  meas tran dout find v(d) at=$&tread
  meas tran dbout find v(db) at=$&tread
  if dout > dbout
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy
  let step = step + 1
end
let offset = ($lo + $hi)/2

* CHECK
* Both sides of the found offset must decide cleanly from the preset that opposes them,
* or the search ran on a circuit that changed between steps. The probes sit 0.5 mV out
* because some samples show about 0.12 mV of hysteresis between the two presets.
set bad = 0
let probe = offset + 0.5e-3
alterparam vdiff = $&probe
alterparam dstart = 0
reset
run
let half = vecmax(v(vdd))/2
meas tran dpre find v(d) at=$&tpre
meas tran dabove find v(d) at=$&tread
meas tran dbabove find v(db) at=$&tread
if dpre > half | dabove < half | dbabove > half
  set bad = 1
end
destroy
let probe = offset - 0.5e-3
alterparam vdiff = $&probe
alterparam dstart = 1
reset
run
let half = vecmax(v(vdd))/2
meas tran dbpre find v(db) at=$&tpre
meas tran dbelow find v(d) at=$&tread
meas tran dbbelow find v(db) at=$&tread
if dbpre > half | dbelow > half | dbbelow < half
  set bad = 1
end
destroy
if $bad > 0 | abs(offset) > 49e-3
  echo "Error: offset search did not close near $&offset V"
  quit 1
end
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
