int2 loop gain of ota2 in its phase 1 and phase 2 networks, Tian probes

* SUPPLY
VDD vdd 0 {vdd}
.include $ROOT/benches/ibias_mirror.inc

* PHASE 1 NETWORK (int2 holds, Cs2a and Cs2b sample int1)
VCMA vcmas 0 {vcm}
RCMA vcmas vcma 10
VRPA vrpas 0 {vrefp}
RRPA vrpas vrpa 10
VRNA vrnas 0 {vrefn}
RRNA vrnas vrna 10
* int1 output, held at its common mode
VINA vinas 0 {vcm}
RINPA vinas vinpa 50
RINNA vinas vinna 50

XIBA iba vdd ibias_mirror
RPDA pda 0 1k
XBA iba pda vbna vbnca vbpa vbpca vdd 0 bias

* P1 = VDD, P1B = 0, P2 = 0, P2B = VDD
XOTAA gna gpa opa ona cmoa cmia vcma vdd 0 0 vdd vbna vbnca vbpa vbpca vdd 0 ota2

* differential probe, antisymmetric, between summing node and gate
VTPA gpa spa DC 0 AC 0
ITPA 0 gpa DC 0 AC 0
VTNA gna sna DC 0 AC 0 180
ITNA 0 gna DC 0 AC 0 180
* common-mode probe between CMO and CMI
VTCA cmia cmoa DC 0 AC 0
ITCA 0 cmia DC 0 AC 0

* integrating caps
XCIPA spa opa sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCINA sna ona sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
CWSPA spa 0 30f
CWSNA sna 0 30f
CWOPA opa 0 50f
CWONA ona 0 50f
* quantizer input pair
CQPA opa 0 30f
CQNA ona 0 30f

* top plates on VCMI, off the summing nodes
XMTSPA tpa vdd spa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTSNA tna vdd sna vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTCPA tpa 0 vrpa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTCNA tna 0 vrpa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCAPA tpa bapa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCANA tna bana sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBPA tpa bbpa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBNA tna bbna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWTPA tpa 0 30f
CWTNA tna 0 30f

* bottom plates on int1 through bootsw (300 ohm on, 2 fF off)
RSAPA bapa vinpa 300
RSANA bana vinna 300
RSBPA bbpa vinpa 300
RSBNA bbna vinna 300
CSHA bapa bana 2f
XMRPPA bbpa vdd vrpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPNA bbpa 0 vrna 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNPA bbna vdd vrpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNNA bbna 0 vrna 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWAPA bapa 0 20f
CWANA bana 0 20f
CWBPA bbpa 0 20f
CWBNA bbna 0 20f

* DC POINT, PHASE 1
* Inductors close the loops at DC only. Outputs to summing nodes carry the VCMI - VCM step, and CMO
* takes the output mean shifted by VBN - VCM, the level that the refresh caps hold in steady state.
LDPA opa ldpa 1e9
VDPA spa ldpa {vrefp-vcm}
LDNA ona ldna 1e9
VDNA sna ldna {vrefp-vcm}
LCPA opa lcma 1e9
LCNA ona lcma 1e9
ECMA lsha lcma vbna vcma 1
LSHA lsha cmoa 1e9

* PHASE 2 NETWORK (integrating, Cs2a shorted, Cs2b on the references with D = 1)
VCMB vcmbs 0 {vcm}
RCMB vcmbs vcmb 10
VRPB vrpbs 0 {vrefp}
RRPB vrpbs vrpb 10
VRNB vrnbs 0 {vrefn}
RRNB vrnbs vrnb 10
VINB vinbs 0 {vcm}
RINPB vinbs vinpb 50
RINNB vinbs vinnb 50

XIBB ibb vdd ibias_mirror
RPDB pdb 0 1k
XBB ibb pdb vbnb vbncb vbpb vbpcb vdd 0 bias

* P1 = 0, P1B = VDD, P2 = VDD, P2B = 0
XOTAB gnb gpb opb onb cmob cmib vcmb 0 vdd vdd 0 vbnb vbncb vbpb vbpcb vdd 0 ota2

VTPB gpb spb DC 0 AC 0
ITPB 0 gpb DC 0 AC 0
VTNB gnb snb DC 0 AC 0 180
ITNB 0 gnb DC 0 AC 0 180
VTCB cmib cmob DC 0 AC 0
ITCB 0 cmib DC 0 AC 0

XCIPB spb opb sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCINB snb onb sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
CWSPB spb 0 30f
CWSNB snb 0 30f
CWOPB opb 0 50f
CWONB onb 0 50f
CQPB opb 0 30f
CQNB onb 0 30f

* top plates on the summing nodes
XMTSPB tpb 0 spb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTSNB tnb 0 snb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTCPB tpb vdd vrpb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTCNB tnb vdd vrpb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCAPB tpb bapb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCANB tnb banb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBPB tpb bbpb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBNB tnb bbnb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWTPB tpb 0 30f
CWTNB tnb 0 30f

* Cs2a plates shorted by bootsw, Cs2b plates on the references, sampling switches open
RSHPB bapb shmb 150
RSHNB banb shmb 150
* Cs2a's shorted plates keep the mean of int1's outputs, so a bench inductor holds them at VCM.
LSHMB shmb vcmb 1e9
CSAPB bapb vinpb 2f
CSANB banb vinnb 2f
CSBPB bbpb vinpb 2f
CSBNB bbnb vinnb 2f
XMRPPB bbpb 0 vrpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPNB bbpb 0 vrnb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNPB bbnb vdd vrpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNNB bbnb vdd vrnb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWAPB bapb 0 20f
CWANB banb 0 20f
CWBPB bbpb 0 20f
CWBNB bbnb 0 20f

* DC POINT, PHASE 2
LDPB opb ldpb 1e9
VDPB spb ldpb {vrefp-vcm}
LDNB onb ldnb 1e9
VDNB snb ldnb {vrefp-vcm}
LCPB opb lcmb 1e9
LCNB onb lcmb 1e9
ECMB lshb lcmb vbnb vcmb 1
LSHB lshb cmob 1e9

.control
set num_threads=1
save vcmas vrpas opa ona spa sna gpa gna cmoa cmia opb onb spb snb gpb gnb cmob cmib vtpa#branch vtna#branch vtca#branch vtpb#branch vtnb#branch vtcb#branch

* DC CHECK
op
let vcm0 = v(vcmas)
let vcmi0 = v(vrpas)
let cmerr = max(abs((v(opa)+v(ona))/2 - vcm0), abs((v(opb)+v(onb))/2 - vcm0))
let sumerr = max(max(abs(v(spa) - vcmi0), abs(v(sna) - vcmi0)), max(abs(v(spb) - vcmi0), abs(v(snb) - vcmi0)))
let cma = (v(opa)+v(ona))/2
let cmb = (v(opb)+v(onb))/2
echo "dc: output cm $&cma V (phase 1), $&cmb V (phase 2), worst summing node error $&sumerr V"
if cmerr > 0.02
  echo "error: output common mode off 0.9 V by $&cmerr V"
  quit 1
end
if sumerr > 0.02
  echo "error: summing node off 1.2 V by $&sumerr V"
  quit 1
end

* TIAN RUNS
* Voltage then current injection, differential probes first, then the CM probes.
alter @vtpa[acmag] = 1
alter @vtna[acmag] = 1
alter @vtpb[acmag] = 1
alter @vtnb[acmag] = 1
ac dec 40 1e3 2e9
let tva = -(v(spa)-v(sna))/(v(gpa)-v(gna))
let tvb = -(v(spb)-v(snb))/(v(gpb)-v(gnb))
alter @vtpa[acmag] = 0
alter @vtna[acmag] = 0
alter @vtpb[acmag] = 0
alter @vtnb[acmag] = 0

alter @itpa[acmag] = 1
alter @itna[acmag] = 1
alter @itpb[acmag] = 1
alter @itnb[acmag] = 1
ac dec 40 1e3 2e9
let ia = i(vtpa) - i(vtna)
let ib = i(vtpb) - i(vtnb)
let tia = ia/(2 - ia)
let tib = ib/(2 - ib)
alter @itpa[acmag] = 0
alter @itna[acmag] = 0
alter @itpb[acmag] = 0
alter @itnb[acmag] = 0

alter @vtca[acmag] = 1
alter @vtcb[acmag] = 1
ac dec 40 1e3 2e9
let tvca = -v(cmoa)/v(cmia)
let tvcb = -v(cmob)/v(cmib)
alter @vtca[acmag] = 0
alter @vtcb[acmag] = 0

alter @itca[acmag] = 1
alter @itcb[acmag] = 1
ac dec 40 1e3 2e9
let ica = i(vtca)
let icb = i(vtcb)
let tica = ica/(1 - ica)
let ticb = icb/(1 - icb)

* LOOP GAINS AND MARGINS
let ta = (ac1.tva*ac2.tia - 1)/(ac1.tva + ac2.tia + 2)
let tb = (ac1.tvb*ac2.tib - 1)/(ac1.tvb + ac2.tib + 2)
let tca = (ac3.tvca*tica - 1)/(ac3.tvca + tica + 2)
let tcb = (ac3.tvcb*ticb - 1)/(ac3.tvcb + ticb + 2)
let maga = db(ta)
let magb = db(tb)
let magca = db(tca)
let magcb = db(tcb)
let pha = 180/pi*cph(ta)
let phb = 180/pi*cph(tb)
let phca = 180/pi*cph(tca)
let phcb = 180/pi*cph(tcb)

let fca = 0
let fcb = 0
let fcca = 0
let fccb = 0
let pa = 1e9
let pb = 1e9
let pca = 1e9
let pcb = 1e9
meas ac fca when maga=0 fall=1
meas ac fcb when magb=0 fall=1
meas ac fcca when magca=0 fall=1
meas ac fccb when magcb=0 fall=1
meas ac pa find pha at=fca
meas ac pb find phb at=fcb
meas ac pca find phca at=fcca
meas ac pcb find phcb at=fccb
if fca = 0 | fcb = 0 | fcca = 0 | fccb = 0
  echo "error: a loop gain never crosses 0 dB"
  quit 1
end
if pa > 1e8 | pb > 1e8 | pca > 1e8 | pcb > 1e8
  echo "error: a phase measure failed"
  quit 1
end
let pma = 180 + pa
let pmb = 180 + pb
let cpma = 180 + pca
let cpmb = 180 + pcb
let fa = fca/1e6
let fb = fcb/1e6
let fca6 = fcca/1e6
let fcb6 = fccb/1e6
echo "phase 1: crossover $&fa MHz, common mode $&fca6 MHz"
echo "phase 2: crossover $&fb MHz, common mode $&fcb6 MHz"
echo "pm_deg = $&pma"
echo "pm_deg = $&pmb"
echo "cm_pm_deg = $&cpma"
echo "cm_pm_deg = $&cpmb"
.endc
.end
