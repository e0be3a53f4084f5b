int1 loop gain of ota1 in its phase 1 and phase 2 networks, both chopper states, Tian probes

* SUPPLY
VDD vdd 0 {vdd}
.include $ROOT/benches/ibias_mirror.inc
.include $ROOT/benches/ota1_wires.inc
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/int1.spice

* CHOPPER PHASES
* CHOP low holds C1 high. The run is repeated with C2 high, the choppers' other state.
VC1 c1 0 {vdd}
VC1B c1b 0 0
VC2 c2 0 0
VC2B c2b 0 {vdd}

* PHASE 1 NETWORK (sampling, int1 output on int2's sampling caps)
VCMA vcmas 0 {vcm}
RCMA vcmas vcma 10
VRPA vrpas 0 {vrefp}
RRPA vrpas vrpa 10
VRNA vrnas 0 {vrefn}
RRNA vrnas vrna 10
VINA vinas 0 {vcm}
RINPA vinas vinpa 50
RINNA vinas vinna 50

XIBA iba vdd ibias_mirror
RPDA pda 0 1k
XBA iba pda vbna vbnca vbpa vbpca vdd 0 bias

* P1 = VDD, P1B = 0, P2 = 0, P2B = VDD
XOTAA gna gpa opa ona cmoa cmia vcma vdd 0 0 vdd c1 c1b c2 c2b vbna vbnca vbpa vbpca vdd 0 ota1
* ota1 wire estimates
XWOTAA opa ona xotaa.foldp xotaa.foldn xotaa.sinkp xotaa.sinkn xotaa.tail cmoa cmia xotaa.gp xotaa.gn xotaa.casp xotaa.casn xotaa.kasp xotaa.kasn 0 ota1_wires

* differential probe, antisymmetric, between summing node and gate
VTPA gpa spa DC 0 AC 0
ITPA 0 gpa DC 0 AC 0
VTNA gna sna DC 0 AC 0 180
ITNA 0 gna DC 0 AC 0 180
* common-mode probe between CMO and CMI
VTCA cmia cmoa DC 0 AC 0
ITCA 0 cmia DC 0 AC 0

* int1's network, top plates on VREFP, bottom plates on the input
VP1EB_A p1eb_a 0 0
VP2EB_A p2eb_a 0 {vdd}
VSI_A si_a 0 {vdd}
VSIB_A sib_a 0 0
VSS_A ss_a 0 0
VSSB_A ssb_a 0 {vdd}
VFD_A fd_a 0 0
VFDB_A fdb_a 0 {vdd}
VFN_A fn_a 0 0
VFNB_A fnb_a 0 {vdd}
XNETA vinpa vinna bpa bna tpa tna spa sna opa ona vrpa vrna
+ p1eb_a p2eb_a si_a sib_a ss_a ssb_a fd_a fdb_a fn_a fnb_a vdd 0 int1_network
CWSPA spa 0 60f
CWSNA sna 0 60f
CWOPA opa 0 100f
CWONA ona 0 100f
CWBPA bpa 0 80f
CWBNA bna 0 80f

* trim array as drawn, code 32, with the phase 1 levels on its controls
XTRIMA vdd 0 0 0 0 0 pda vrpa vrna vdd 0 0 vdd tpa tna vdd 0 trimdac
CWTPA tpa 0 80f
CWTNA tna 0 80f

* int2 samples the outputs onto Cs2a and Cs2b, top plates on VCMI
RSAPA opa bapa 300
RSBPA opa bbpa 300
RSANA ona bana 300
RSBNA ona bbna 300
XCAPA t2pa bapa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBPA t2pa bbpa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCANA t2na bana sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBNA t2na bbna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XMT2PA t2pa 0 vrpa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2NA t2na 0 vrpa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWT2PA t2pa 0 30f
CWT2NA t2na 0 30f
CWAPA bapa 0 20f
CWANA bana 0 20f
CWBBPA bbpa 0 20f
CWBBNA bbna 0 20f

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

* PHASE 2 NETWORK (integrating, D = 1)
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
XOTAB gnb gpb opb onb cmob cmib vcmb 0 vdd vdd 0 c1 c1b c2 c2b vbnb vbncb vbpb vbpcb vdd 0 ota1
* ota1 wire estimates
XWOTAB opb onb xotab.foldp xotab.foldn xotab.sinkp xotab.sinkn xotab.tail cmob cmib xotab.gp xotab.gn xotab.casp xotab.casn xotab.kasp xotab.kasn 0 ota1_wires

VTPB gpb spb DC 0 AC 0
ITPB 0 gpb DC 0 AC 0
VTNB gnb snb DC 0 AC 0 180
ITNB 0 gnb DC 0 AC 0 180
VTCB cmib cmob DC 0 AC 0
ITCB 0 cmib DC 0 AC 0

* int1's network, top plates on the summing nodes, P plate on VREFP and N plate on VREFN
VP1EB_B p1eb_b 0 {vdd}
VP2EB_B p2eb_b 0 0
VSI_B si_b 0 0
VSIB_B sib_b 0 {vdd}
VSS_B ss_b 0 0
VSSB_B ssb_b 0 {vdd}
VFD_B fd_b 0 {vdd}
VFDB_B fdb_b 0 0
VFN_B fn_b 0 0
VFNB_B fnb_b 0 {vdd}
XNETB vinpb vinnb bpb bnb tpb tnb spb snb opb onb vrpb vrnb
+ p1eb_b p2eb_b si_b sib_b ss_b ssb_b fd_b fdb_b fn_b fnb_b vdd 0 int1_network
CWSPB spb 0 60f
CWSNB snb 0 60f
CWOPB opb 0 100f
CWONB onb 0 100f
CWBPB bpb 0 80f
CWBNB bnb 0 80f

* The trim units' bottom plates sit behind their switches on the divider taps, as in the circuit.
XTRIMB vdd 0 0 0 0 0 pdb vrpb vrnb 0 vdd vdd 0 tpb tnb vdd 0 trimdac
CWTPB tpb 0 80f
CWTNB tnb 0 80f

* int2's sampling switches open
CSOPB opb 0 4f
CSONB onb 0 4f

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
save vdd c1 vcmas vrpas opa ona spa sna gpa gna cmoa cmia opb onb spb snb gpb gnb cmob cmib vtpa#branch vtna#branch vtca#branch vtpb#branch vtnb#branch vtcb#branch

* State 1 is CHOP low (C1 high), state 2 the other (C2 high).
foreach state 1 2
  if $state = 2
    alter @vc1[dc] = 0
    alter @vc1b[dc] = $supply
    alter @vc2[dc] = $supply
    alter @vc2b[dc] = 0
  end

  * DC CHECK
  op
  if $state = 1
    let supplyvec = v(vdd)
    set supply = "$&supplyvec"
  end
  let vcm0 = v(vcmas)
  let vcmi0 = v(vrpas)
  let cmerr = max(abs((v(opa)+v(ona))/2 - vcm0), abs((v(opb)+v(onb))/2 - vcm0))
  let sumerr = max(max(abs(v(spa) - vcmi0), abs(v(sna) - vcmi0)), max(abs(v(spb) - vcmi0), abs(v(snb) - vcmi0)))
  let cma = (v(opa)+v(ona))/2
  let cmb = (v(opb)+v(onb))/2
  let c1level = v(c1)
  echo "dc, chopper state $state, C1 at $&c1level V: output cm $&cma V (phase 1), $&cmb V (phase 2), worst summing node error $&sumerr V"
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
  alter @itca[acmag] = 0
  alter @itcb[acmag] = 0

  * LOOP GAINS AND MARGINS
  * ngspice names the first state's runs ac1 to ac4 and the second's ac5 to ac8, after op1 and op4.
  if $state = 1
    let ta = (ac1.tva*ac2.tia - 1)/(ac1.tva + ac2.tia + 2)
    let tb = (ac1.tvb*ac2.tib - 1)/(ac1.tvb + ac2.tib + 2)
    let tca = (ac3.tvca*tica - 1)/(ac3.tvca + tica + 2)
    let tcb = (ac3.tvcb*ticb - 1)/(ac3.tvcb + ticb + 2)
  else
    let ta = (ac5.tva*ac6.tia - 1)/(ac5.tva + ac6.tia + 2)
    let tb = (ac5.tvb*ac6.tib - 1)/(ac5.tvb + ac6.tib + 2)
    let tca = (ac7.tvca*tica - 1)/(ac7.tvca + tica + 2)
    let tcb = (ac7.tvcb*ticb - 1)/(ac7.tvcb + ticb + 2)
  end
  let maga = db(ta)
  let magb = db(tb)
  let magca = db(tca)
  let magcb = db(tcb)
  let pha = 180/pi*cph(ta)
  let phb = 180/pi*cph(tb)
  let phca = 180/pi*cph(tca)
  let phcb = 180/pi*cph(tcb)

  * A loop that inverts reads as a margin above 180 degrees, so its sign is checked at 1 kHz.
  * An inverted loop is positive feedback and cannot be stable, so its margin is printed
  * 360 degrees down, where it reads negative.
  let inva = abs(pha[0]) gt 90
  let invb = abs(phb[0]) gt 90
  let invca = abs(phca[0]) gt 90
  let invcb = abs(phcb[0]) gt 90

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
  let pma = 180 + pa - 360*inva
  let pmb = 180 + pb - 360*invb
  let cpma = 180 + pca - 360*invca
  let cpmb = 180 + pcb - 360*invcb
  if inva | invb | invca | invcb
    echo "chopper state $state: a loop gain is inverted at 1 kHz, so that loop is positive feedback"
  end
  let fa = fca/1e6
  let fb = fcb/1e6
  let fca6 = fcca/1e6
  let fcb6 = fccb/1e6
  echo "chopper state $state, phase 1: crossover $&fa MHz, common mode $&fca6 MHz"
  echo "chopper state $state, phase 2: crossover $&fb MHz, common mode $&fcb6 MHz"
  echo "pm_deg = $&pma"
  echo "pm_deg = $&pmb"
  echo "cm_pm_deg = $&cpma"
  echo "cm_pm_deg = $&cpmb"
end
.endc
.end
