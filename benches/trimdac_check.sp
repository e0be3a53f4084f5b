Trim array charge step per code

.param period=390.625n
.param code=32

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrefps 0 {vrefp}
Rrp vrefps vrefp 50
Vrn vrefns 0 {vrefn}
Rrn vrefns vrefn 50

* CLOCK
Vclk clks 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 500
Vd ds 0 0
Rd ds d 1k
Vdb dbs 0 {vdd}
Rdb dbs db 1k
Vshort short 0 0
Xc clk d db short p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb vdd 0 clkgen

* CODE
Vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0s 0 {vdd*(code-2*floor(code/2))}
Rt5 t5s trim5 1k
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k

* TOP PLATES HELD AT VCMI
Vtrp trp 0 1.2
Vtrn trn 0 1.2
Xt trim5 trim4 trim3 trim2 trim1 trim0 vrefp vrefn p1 p1b p2 p2b trp trn vdd 0 trimdac

* CS1 FOR SCALE
* One Cs1 moved by the full reference in the same window gives Cs1 at this corner.
Vcst cst 0 1.2
Vcsb csbs 0 pwl(0 1.2 300n 1.2 301n 0.6)
Rcsb csbs csb 50
XCS cst csb sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.save v(p1e) v(p2e) i(vtrp) i(vtrn) i(vcst) i(vdd) i(vrp)

.control
set num_threads=1

* CODES 0 TO 63
* Charge is counted from P1E falling to P2E falling in the second cycle. At both edges every
* bottom plate still sits on a tap, so switch charge injection cancels, as it does in int1,
* whose top plates float from these edges on.
let cs1 = 0
let q0 = 0
let qprev = 0
let stepmax = 0
let stepmin = 1
let k = 0
while k < 64
  alterparam code = $&k
  reset
  tran 0.1n 1000n
  let t1 = 1
  let t2 = 0
  meas tran t1 when v(p1e)=0.9 fall=1 td=700n
  meas tran t2 when v(p2e)=0.9 fall=1 td=900n
  if t2 lt t1
    echo "error: phase edges not found at code $&k"
  end
  let qp = 1
  let qn = 1
  meas tran qp integ i(vtrp) from=$&t1 to=$&t2
  meas tran qn integ i(vtrn) from=$&t1 to=$&t2
  let qdiff = qn - qp
  if k = 0
    meas tran qcs integ i(vcst) from=200n to=390n
    let cs1 = -qcs/0.6
    meas tran idiv avg i(vrp) from=$&t1 to=$&t2
    let idiv_ua = -idiv*1e6
    let cs1_pf = cs1*1e12
    echo "cs1_pf = $&cs1_pf"
    echo "divider_ua = $&idiv_ua"
    let q0 = qdiff
  else
    let step = (qdiff - qprev)/cs1*1e3
    if step gt stepmax
      let stepmax = step
    end
    if step lt stepmin
      let stepmin = step
    end
  end
  let qfc = qdiff*1e15
  let mv = qdiff/cs1*1e3
  echo "code = $&k"
  echo "qdiff_fc = $&qfc"
  echo "trim_mv = $&mv"
  if k = 32
    echo "zero_mv = $&mv"
  end
  let qprev = qdiff
  let k = k + 1
end

* FIGURES
let lsb = (qprev - q0)/63/cs1*1e3
let lsb_fc = (qprev - q0)/63*1e15
echo "lsb_fc = $&lsb_fc"
echo "lsb_mv = $&lsb"
echo "step_max_mv = $&stepmax"
echo "step_min_mv = $&stepmin"
.endc

.end
