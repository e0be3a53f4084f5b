Dual strong-arm quantizer against a plain strong-arm of the same input pair and tail

.param vin=0.1m
.param vbig=10m
.param period=390.625n
.param tedge=2n
.param tslope=0.1n
.param twindow=12n
.param vsign=1
.param vsize=1m
.csparam vin_cs = {vin}
.csparam period_cs = {period}
.csparam tedge_cs = {tedge}
.csparam twindow_cs = {twindow}

* 10 uV decisions need a tight tolerance. Time steps of 2 ps and 10 ps agree to within 1 ps.
.options reltol=1e-5

* SUPPLY AND CLOCK
* One clean clock drives both circuits, each through its own resistor.
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {tedge} {tslope} {tslope} {period/2-tslope} {period})
Rclkd clks clkd 100
Rclkp clks clkp 100

* INPUT
* The first cycle decides vbig of the other sign, so the timed decision has to flip
* both output latches. The input steps early in the reset that follows.
Vdiff diff 0 pwl(0 {-vsign*vbig} {tedge+period/2+5n} {-vsign*vbig} {tedge+period/2+6n} {vsign*vsize})
Bp outp 0 v={vcm}+v(diff)/2
Bn outn 0 v={vcm}-v(diff)/2
Rdp outp inpd 3k
Rdn outn innd 3k
Cdp inpd 0 2p
Cdn innd 0 2p
Rpp outp inpp 3k
Rpn outn innp 3k
Cpp inpp 0 2p
Cpn innp 0 2p

* CIRCUITS
Xdual inpd innd clkd dd ddb vdd 0 quant
Xplain inpp innp clkp pd pdb vdd 0 plainarm

* LOADS
* clkgen's input inverters and 10 fF of wire on every output
XLdn dl dd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLdp dl dd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLbn dbl ddb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLbp dbl ddb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdn pl pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPdp pl pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbn pbl pdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPbp pbl pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cdd dd 0 10f
Cddb ddb 0 10f
Cpd pd 0 10f
Cpdb pdb 0 10f

* PLAIN STRONG-ARM
* quant's input pair, tail and precharge devices, a minimum-length cross-coupled inverter
* latch of standard devices, one inverter per side because its outputs are high in reset,
* and a copy of quant's NOR latch and wire loads, which must follow any change to quant.
.subckt plainarm INP INN CLK D DB VDD VSS
XMtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinp dn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinn dp INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncp on op dn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMncn op on dp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpcp on op VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpcn op on VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdn dn CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp dp CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpon on CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpop op CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMivpn vop on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMivpp vop on VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMivnn von op VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMivnp von op VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlpd1 dh von VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlpd2 D DB dh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlnd1 D von VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlnd2 D DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlpb1 bh vop VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlpb2 DB D bh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlnb1 DB vop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlnb2 DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWDN dn VSS 2f
CWDP dp VSS 2f
CWON on VSS 2f
CWOP op VSS 2f
CWVOP vop VSS 2f
CWVON von VSS 2f
CWD D VSS 5f
CWDB DB VSS 5f
.ends

.ic v(dd)={vdd*(1+vsign)/2} v(ddb)={vdd*(1-vsign)/2} v(pd)={vdd*(1+vsign)/2} v(pdb)={vdd*(1-vsign)/2}

.tran 10p {tedge+period+twindow}
.save v(clkd) v(clkp) v(dd) v(ddb) v(pd) v(pdb) v(vdd)

.control
set num_threads=1

* DECISION TIME
* Both circuits are timed alike, from their clock pin crossing half supply to the rising
* output of their NOR latch crossing half supply, on the second clock edge. Each size is
* run with both signs: 1 mV and 10 uV for the rows, and vin for a sweep.
let tpreset = tedge_cs + period_cs - 10e-9
let ttimed = tedge_cs + period_cs - 5e-9
let tend = tedge_cs + period_cs + twindow_cs - 0.1e-9
let size = 0
while size < 3
  if size = 0
    let vsize_v = 1e-3
  end
  if size = 1
    let vsize_v = 10e-6
  end
  if size = 2
    let vsize_v = vin_cs
  end
  foreach sign 1 -1
    alterparam vsign = $sign
    alterparam vsize = $&vsize_v
    reset
    run
    let half = vecmax(v(vdd))/2

    * preset state, and the right decision at the end of the window
    let high_then = $sign*(v(dd) - v(ddb))
    let plain_then = $sign*(v(pd) - v(pdb))
    meas tran dual_pre find high_then at=$&tpreset
    meas tran plain_pre find plain_then at=$&tpreset
    meas tran dual_end find high_then at=$&tend
    meas tran plain_end find plain_then at=$&tend
    if dual_pre > -half | plain_pre > -half
      echo "Error: the preset cycle did not leave both latches on the other decision"
      quit 1
    end
    if dual_end < half | plain_end < half
      echo "Error: wrong decision at $&vsize_v V, sign $sign"
      quit 1
    end

    let tdual = -1
    let tplain = -1
    if $sign > 0
      meas tran tdual trig v(clkd) val=$&half rise=1 td=$&ttimed targ v(dd) val=$&half rise=1 td=$&ttimed
      meas tran tplain trig v(clkp) val=$&half rise=1 td=$&ttimed targ v(pd) val=$&half rise=1 td=$&ttimed
    else
      meas tran tdual trig v(clkd) val=$&half rise=1 td=$&ttimed targ v(ddb) val=$&half rise=1 td=$&ttimed
      meas tran tplain trig v(clkp) val=$&half rise=1 td=$&ttimed targ v(pdb) val=$&half rise=1 td=$&ttimed
    end
    if tdual <= 0 | tplain <= 0
      echo "Error: a decision-time measure did not run"
      quit 1
    end

    let dual_ns = tdual*1e9
    let plain_ns = tplain*1e9
    let lead_ns = plain_ns - dual_ns
    if size = 0
      echo "dual_1mv_ns = $&dual_ns"
      echo "plain_1mv_ns = $&plain_ns"
      echo "lead_1mv_ns = $&lead_ns"
    end
    if size = 1
      echo "dual_10uv_ns = $&dual_ns"
      echo "plain_10uv_ns = $&plain_ns"
      echo "lead_10uv_ns = $&lead_ns"
    end
    if size = 2
      echo "dual_ns = $&dual_ns"
      echo "plain_ns = $&plain_ns"
      echo "lead_ns = $&lead_ns"
    end
    destroy
  end
  let size = size + 1
end
.endc

.end
