Trim array bit weights: charge into held summing nodes at code 0, each single bit and code 63

.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/int1.spice

.param tclk = 390.625n
.csparam tc = {tclk}
.csparam vref = {vrefp - vrefn}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrp rps 0 {vrefp}
Rrp rps vrefp 10
Crp vrefp 0 1n
Vrn rns 0 {vrefn}
Rrn rns vrefn 10
Crn vrefn 0 1n
Vcm cms 0 {vcm}
Rcm cms vcm 10
Ccm vcm 0 1n

* PHASES
* The bench drives the phases that the array and int1's network see, with clkgen's order and
* a margin over its non-overlap: each phase 2 falls before each phase 1 rises and back, and each
* early phase leads its late one by 1.5 ns. clkgen itself is left out, because its counter and
* chains carried most of the devices here and set the run time. Without mismatch the weights
* agree with clkgen's phases within 0.0003 mV and code 32 within 0.0001 mV (tt), in less than
* half the time that clkgen took before its counter was added. Phase 1 of cycle k starts at
* tclk/2 + k tclk, and its phase 2 runs from (k + 1) tclk to (k + 1.5) tclk.
.param tedge = 0.5n
.param tlead = 1.5n
.param tgap = 5n
.param thigh = {tclk/2 - tgap - tedge}
Vp1e p1es 0 pulse(0 {vdd} {tclk/2 + tgap} {tedge} {tedge} {thigh} {tclk})
Vp1 p1s 0 pulse(0 {vdd} {tclk/2 + tgap + tlead} {tedge} {tedge} {thigh} {tclk})
Vp2e p2es 0 pulse(0 {vdd} {tclk + tgap} {tedge} {tedge} {thigh} {tclk})
Vp2 p2s 0 pulse(0 {vdd} {tclk + tgap + tlead} {tedge} {tedge} {thigh} {tclk})
Vp1eb p1ebs 0 pulse({vdd} 0 {tclk/2 + tgap} {tedge} {tedge} {thigh} {tclk})
Vp1b p1bs 0 pulse({vdd} 0 {tclk/2 + tgap + tlead} {tedge} {tedge} {thigh} {tclk})
Vp2eb p2ebs 0 pulse({vdd} 0 {tclk + tgap} {tedge} {tedge} {thigh} {tclk})
Vp2b p2bs 0 pulse({vdd} 0 {tclk + tgap + tlead} {tedge} {tedge} {thigh} {tclk})
Rp1e p1es p1e 100
Rp1 p1s p1 100
Rp2e p2es p2e 100
Rp2 p2s p2 100
Rp1eb p1ebs p1eb 100
Rp1b p1bs p1b 100
Rp2eb p2ebs p2eb 100
Rp2b p2bs p2b 100
Rpd pd 0 1k

* PHASE LOADS
* The rest of the modulator, at the loads that clkgen's drivers carry.
Cp1e p1e 0 0.3p
Cp1eb p1eb 0 0.3p
Cp2e p2e 0 0.3p
Cp2eb p2eb 0 0.3p
Cp1 p1 0 0.2p
Cp1b p1b 0 0.2p
Cp2 p2 0 0.2p
Cp2b p2b 0 0.2p

* CODES
* Cycles 0 and 1 run at code 0, and cycles 2 to 9 at codes 0, 1, 2, 4, 8, 16, 32 and 63.
* Codes change a quarter period into phase 1, while every bit sits on its reset tap, and the
* bits are 2 ns apart because edges that coincide to within rounding stop the run with a
* timestep too small.
Vt0 t0s 0 pwl(0 0 {3.75*tclk} 0 {3.75*tclk + 1n} {vdd} {4.75*tclk} {vdd} {4.75*tclk + 1n} 0
+ {9.75*tclk} 0 {9.75*tclk + 1n} {vdd})
Vt1 t1s 0 pwl(0 0 {4.75*tclk + 2n} 0 {4.75*tclk + 3n} {vdd} {5.75*tclk + 2n} {vdd}
+ {5.75*tclk + 3n} 0 {9.75*tclk + 2n} 0 {9.75*tclk + 3n} {vdd})
Vt2 t2s 0 pwl(0 0 {5.75*tclk + 4n} 0 {5.75*tclk + 5n} {vdd} {6.75*tclk + 4n} {vdd}
+ {6.75*tclk + 5n} 0 {9.75*tclk + 4n} 0 {9.75*tclk + 5n} {vdd})
Vt3 t3s 0 pwl(0 0 {6.75*tclk + 6n} 0 {6.75*tclk + 7n} {vdd} {7.75*tclk + 6n} {vdd}
+ {7.75*tclk + 7n} 0 {9.75*tclk + 6n} 0 {9.75*tclk + 7n} {vdd})
Vt4 t4s 0 pwl(0 0 {7.75*tclk + 8n} 0 {7.75*tclk + 9n} {vdd} {8.75*tclk + 8n} {vdd}
+ {8.75*tclk + 9n} 0 {9.75*tclk + 8n} 0 {9.75*tclk + 9n} {vdd})
Vt5 t5s 0 pwl(0 0 {8.75*tclk + 10n} 0 {8.75*tclk + 11n} {vdd})
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k

* DEVICE UNDER TEST
Xt trim5 trim4 trim3 trim2 trim1 trim0 pd vrefp vrefn p1 p1b p2 p2b trp trn vdd 0 trimdac

* INT1'S NETWORK
* int1's top-plate switches and Cs1 on the bench's phases, with int1's wire estimate on the top
* plates. The summing nodes are bench sources at VCMI, standing in for ota1's virtual ground,
* and each sees the array only through its switch. A source straight on the top plates rings
* under the trapezoidal rule (the current alternates sign from point to point), and a window
* cut at an arbitrary point then reads up to 0.3 fC.
* The input, short and reference switches are held open, so the bench's ramps alone move the
* bottom plates. Each input is tied to its own bottom plate to keep its open switch from
* leaking, and Ci1 sits across its summing node and passes no charge.
XNET bp bn bp bn trp trn sump sumn sump sumn vrefp vrefn p1eb p2eb 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 int1_network
CWTP trp 0 80f
CWTN trn 0 80f
Vsp sump 0 {vrefp}
Vsn sumn 0 {vrefp}

* CS1 SCALE CYCLE
* In phase 2 of cycle 1 the Cs1 bottom plates leave VCM for VREFN and VREFP, and return in
* the next phase 1. Slow ramps keep the top plates near VCMI while the charge passes.
Vbp bps 0 pwl(0 {vcm} {2*tclk + 20n} {vcm} {2*tclk + 40n} {vrefn} {2.5*tclk + 60n} {vrefn}
+ {2.5*tclk + 100n} {vcm})
Rbp bps bp 50
Vbn bns 0 pwl(0 {vcm} {2*tclk + 20n} {vcm} {2*tclk + 40n} {vrefp} {2.5*tclk + 60n} {vrefp}
+ {2.5*tclk + 100n} {vcm})
Rbn bns bn 50

.control
set num_threads=1
save i(vsp) i(vsn) i(vrn) v(p2e)
* Steps of 0.5 ns agree with 0.1 ns to 0.001 LSB in every step without mismatch, at a quarter
* of the run time. A mismatch sample can read a weight about 0.05 LSB off (tt, sample 1 of trim),
* which is far below the half LSB that the trim search leaves.
tran 0.5n 4.5u

* CHARGE OF EACH CYCLE
* Charge is read from the running trapezoidal sum of each summing-node current, which is the
* simulator's own charge balance. meas integ read up to 6 fC off it over the same windows, so
* it is not used. A window runs from 20 ns after one code change to 20 ns after the next,
* while both summing-node switches are open, and holds exactly one phase 2. Each window edge
* takes the first stored point at or after it, where the sums are flat.
let qsump = integ(i(vsp))
let qsumn = integ(i(vsn))
let phase2 = v(p2e)
let npoint = length(time)
let ncycle = 10
let edge = vector(ncycle + 1)
let k = 0
while k le ncycle
  let tedge = (k + 0.75)*tc + 20n
  let edge[k] = floor(npoint*mean(time lt tedge) + 0.5)
  if edge[k] ge npoint
    echo "error: window edge $&k lies past the end of the run"
    quit 1
  end
  if phase2[edge[k]] gt 0.1
    echo "error: window edge $&k falls inside phase 2"
    quit 1
  end
  let k = k + 1
end
let qdiff = vector(ncycle)
let k = 0
while k lt ncycle
  let ia = edge[k]
  let ib = edge[k + 1]
  let qdiff[k] = (qsumn[ib] - qsumn[ia]) - (qsump[ib] - qsump[ia])
  let k = k + 1
end

* SCALE
* Cycle 1 moves Cs1 by the full reference on top of code 0, which cycle 2 repeats alone.
let cs1 = (qdiff[1] - qdiff[2])/vref
let cs1_pf = 1e12*cs1
if cs1_pf lt 1.5 or cs1_pf gt 2.5
  echo "error: Cs1 reads $&cs1_pf pF"
  quit 1
end
echo "cs1_pf = $&cs1_pf"
let idivider = i(vrn)
let divider_ua = 1e6*mean(idivider[edge[ncycle - 1],edge[ncycle]])
echo "divider_ua = $&divider_ua"

* WEIGHTS
let trim = 1e3*qdiff[2,9]/cs1
let code0_mv = trim[0]
let weight0_mv = trim[1] - trim[0]
let weight1_mv = trim[2] - trim[0]
let weight2_mv = trim[3] - trim[0]
let weight3_mv = trim[4] - trim[0]
let weight4_mv = trim[5] - trim[0]
let weight5_mv = trim[6] - trim[0]
let code32_mv = trim[6]
let code63_mv = trim[7]
let lsb_mv = (code63_mv - code0_mv)/63
let sum63 = weight0_mv + weight1_mv + weight2_mv + weight3_mv + weight4_mv + weight5_mv
let superposition_lsb = (sum63 - (code63_mv - code0_mv))/lsb_mv
echo "code0_mv = $&code0_mv"
echo "weight0_mv = $&weight0_mv"
echo "weight1_mv = $&weight1_mv"
echo "weight2_mv = $&weight2_mv"
echo "weight3_mv = $&weight3_mv"
echo "weight4_mv = $&weight4_mv"
echo "weight5_mv = $&weight5_mv"
echo "code32_mv = $&code32_mv"
echo "code63_mv = $&code63_mv"
echo "lsb_mv = $&lsb_mv"
echo "superposition_lsb = $&superposition_lsb"
.endc

.end
