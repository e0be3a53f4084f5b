int1 loop gain of ota1, phase 1 and phase 2 networks, Tian probes

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 10
VREFP vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VCMI vcmi_s 0 {vrefp}
RCMI vcmi_s vcmi 10
VIN vin_s 0 {vcm}
RIN vin_s vin 50
* bootstrapped switches are stand-ins held at VDD above their input
VBOOT vboot 0 {vdd+vcm}

* BIAS, ONE GENERATOR A NETWORK
IBA vdd ibiasa {ibias}
XBA ibiasa vbna vbnca vbpa vbpca vdd vss bias
IBB vdd ibiasb {ibias}
XBB ibiasb vbnb vbncb vbpb vbpcb vdd vss bias

* PHASE 1 NETWORK (P1 high)
XOA gpa gna oap oan cmoa cmia vcm vdd vss vss vdd vbna vbnca vbpa vbpca vdd vss ota1

* differential probes, driven antisymmetrically
VDPA sap gna DC 0 AC 0
IDPA 0 gna DC 0 AC 0
VDNA san gpa DC 0 AC 0 180
IDNA 0 gpa DC 0 AC 0 180
* common-mode probe
VCA cmoa cmia DC 0 AC 0
ICA 0 cmia DC 0 AC 0

XCIPA oap sap sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XCINA oan san sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
CWSPA sap 0 150f
CWSNA san 0 150f

* Cs1 top plates on VCMI, summing-node switches open
XTSPA tpa 0 vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSPB tpa vdd sap vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSNA tna 0 vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSNB tna vdd san vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCSPA bpa tpa sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSNA bna tna sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCTPA tpa vrefp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
XCTNA tna vrefp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
CWTPA tpa 0 100f
CWTNA tna 0 100f

* Cs1 bottom plates on the input, reference switches open
XBSPA bpa vboot vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBSNA bna vboot vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPPA bpa vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRNPA bpa 0 vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPNA bna vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRNNA bna 0 vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* outputs sampled by int2 (Cs2a + Cs2b, top plates on VCMI)
XOSPA oap vboot c2pa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOSNA oan vboot c2na vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2PA c2pa t2pa sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2NA c2na t2na sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XT2PA t2pa 0 vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2NA t2na 0 vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
CWOPA oap 0 30f
CWONA oan 0 30f

* dc point: output to summing node with the VCMI - VCM step, and the CMFB's own dc relation
LDPA oap ldpa 1e6
VLPA sap ldpa {vrefp-vcm}
LDNA oan ldna 1e6
VLNA san ldna {vrefp-vcm}
LCPA oap lcma 1e6
LCNA oan lcma 1e6
VSHA lsha lcma -0.1
LSHA lsha cmoa 1e6

* PHASE 2 NETWORK (P2 high)
XOB gpb gnb obp obn cmob cmib vcm vss vdd vdd vss vbnb vbncb vbpb vbpcb vdd vss ota1

VDPB sbp gnb DC 0 AC 0
IDPB 0 gnb DC 0 AC 0
VDNB sbn gpb DC 0 AC 0 180
IDNB 0 gpb DC 0 AC 0 180
VCB cmob cmib DC 0 AC 0
ICB 0 cmib DC 0 AC 0

XCIPB obp sbp sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XCINB obn sbn sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
CWSPB sbp 0 150f
CWSNB sbn 0 150f

* Cs1 top plates on the summing nodes
XTSPC tpb vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSPD tpb 0 sbp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSNC tnb vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTSND tnb 0 sbn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCSPB bpb tpb sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSNB bnb tnb sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCTPB tpb vrefp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
XCTNB tnb vrefp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
CWTPB tpb 0 100f
CWTNB tnb 0 100f

* bottom plates on the references (D = 1), input switches open
XBSPB bpb 0 vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBSNB bnb 0 vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPPB bpb 0 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRNPB bpb 0 vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPNB bnb vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRNNB bnb vdd vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* int2's sampling switches open
XOSPB obp 0 c2pb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOSNB obn 0 c2nb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2PB c2pb vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2NB c2nb vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CWOPB obp 0 30f
CWONB obn 0 30f

LDPB obp ldpb 1e6
VLPB sbp ldpb {vrefp-vcm}
LDNB obn ldnb 1e6
VLNB sbn ldnb {vrefp-vcm}
LCPB obp lcmb 1e6
LCNB obn lcmb 1e6
VSHB lshb lcmb -0.1
LSHB lshb cmob 1e6

.control
set num_threads=1

* CMFB DC RELATION
* The sense caps hold VCM - VBN in steady state, so CMO sits at the output common mode minus that step.
op
let sha = v(vbna) - v(vcm)
let shb = v(vbnb) - v(vcm)
alter vsha dc = $&sha
alter vshb dc = $&shb
op
let cma = (v(oap) + v(oan))/2 - v(vcm)
let cmb = (v(obp) + v(obn))/2 - v(vcm)
let sumerr = vecmax(abs(vector(4)))
let sums = abs(v(sap) - v(vcmi))
let sumerr = max(sums, abs(v(san) - v(vcmi)))
let sumerr = max(sumerr, abs(v(sbp) - v(vcmi)))
let sumerr = max(sumerr, abs(v(sbn) - v(vcmi)))
let cmerr = max(abs(cma), abs(cmb))
echo "vout_cm_p1_mv = $&cma"
print cma cmb sumerr
.endc
.end
