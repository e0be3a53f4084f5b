Quantizer input offset by binary search on one mismatch sample

.param vdiff=0
.param period=390.625n

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
Rclk clks clkq 200

* INT2 OUTPUT
Vp outp 0 {vcm+vdiff/2}
Vn outn 0 {vcm-vdiff/2}
Rop outp inp 3k
Ron outn inn 3k
Chp inp 0 2p
Chn inn 0 2p

* DEVICE UNDER TEST
Xq inp inn clkq d db vdd 0 quant

* LOADS
* clkgen's gates on D and DB
Cd d 0 15f
Cdb db 0 15f

.ic v(d)=0 v(db)={vdd}

.tran 0.1n {period/2+60n}
.save v(d) v(db)

.control
set num_threads=1
let period = 390.625e-9
let tread = period/2 + 50e-9

* BINARY SEARCH
* D is read once per step, 50 ns after the first decision from reset.
set lo = -40e-3
set hi = 40e-3
let step = 0
while step < 16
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
* Both sides of the found offset must decide as expected, or the search ran on a drifting circuit.
let probe = offset + 0.2e-3
alterparam vdiff = $&probe
reset
run
meas tran dabove find v(d) at=$&tread
meas tran dbabove find v(db) at=$&tread
let above = dabove - dbabove
set above = "$&above"
destroy
let probe = offset - 0.2e-3
alterparam vdiff = $&probe
reset
run
meas tran dbelow find v(d) at=$&tread
meas tran dbbelow find v(db) at=$&tread
let below = dbelow - dbbelow
set below = "$&below"
destroy
if $above < 0 | $below > 0 | abs(offset) > 39e-3
  echo "Error: offset search did not close, D - DB = $above V above and $below V below $&offset V"
else
  let offset_mv = offset*1e3
  echo "offset_mv = $&offset_mv"
end
.endc

.end
