DC gain of ota1 and ota2 in the integrating phase, loops held at DC by bench inductors

.include $ROOT/benches/ibias_mirror.inc
.include $ROOT/benches/ota1_wires.inc

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VCMS cms 0 {vcm}
RCM cms cm 10
XIB ib vdd ibias_mirror
XB ib 0 vbn vbnc vbp vbpc vdd 0 bias

* OTA1
* P1 = 0, P1B = VDD, P2 = VDD, P2B = 0, choppers straight through (C1 = VDD). The inductors close each loop at DC only, as in the
* offset bench, so the summing nodes sit at VCMI and CMO at its operating point. The 1 F
* capacitors carry the AC drive onto the inputs, where the inductors are open.
XO1 s1n s1p o1p o1n c1 c1 cm 0 vdd vdd 0 vdd 0 0 vdd vbn vbnc vbp vbpc vdd 0 ota1
XWO1 o1p o1n xo1.foldp xo1.foldn xo1.sinkp xo1.sinkn xo1.tail c1 c1 xo1.gp xo1.gn xo1.casp xo1.casn xo1.kasp xo1.kasn 0 ota1_wires
CW1P o1p 0 1p
CW1N o1n 0 1p
LF1P o1p l1p 1e9
VF1P s1p l1p {vrefp - vcm}
LF1N o1n l1n 1e9
VF1N s1n l1n {vrefp - vcm}
RM1P o1p m1 100meg
RM1N o1n m1 100meg
EM1 h1 m1 vbn cm 1
LM1 h1 c1 1e9
VA1P a1p 0 dc 0 ac 0.5
CA1P a1p s1p 1
VA1N a1n 0 dc 0 ac 0.5 180
CA1N a1n s1n 1

* OTA2
XO2 s2n s2p o2p o2n c2 c2 cm 0 vdd vdd 0 vbn vbnc vbp vbpc vdd 0 ota2
CW2P o2p 0 0.5p
CW2N o2n 0 0.5p
LF2P o2p l2p 1e9
VF2P s2p l2p {vrefp - vcm}
LF2N o2n l2n 1e9
VF2N s2n l2n {vrefp - vcm}
RM2P o2p m2 100meg
RM2N o2n m2 100meg
EM2 h2 m2 vbn cm 1
LM2 h2 c2 1e9
VA2P a2p 0 dc 0 ac 0.5
CA2P a2p s2p 1
VA2N a2n 0 dc 0 ac 0.5 180
CA2N a2n s2n 1

.control
set num_threads=1
save cm o1p o1n s1p s1n o2p o2n s2p s2n

* DC POINT
op
let cmerr1 = abs((v(o1p) + v(o1n))/2 - v(cm))
let cmerr2 = abs((v(o2p) + v(o2n))/2 - v(cm))
if cmerr1 gt 0.02 or cmerr2 gt 0.02
  echo "error: an output common mode is off VCM by more than 20 mV"
  quit 1
end

* GAIN AT 1 HZ
ac lin 1 1 1
let gain1 = abs((v(o1p) - v(o1n))/(v(s1p) - v(s1n)))
let gain2 = abs((v(o2p) - v(o2n))/(v(s2p) - v(s2n)))
let gain1_db = 20*log10(gain1)
let gain2_db = 20*log10(gain2)
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
.endc
.end
