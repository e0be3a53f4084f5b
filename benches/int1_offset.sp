Input-referred offset of the first integrator for one mismatch sample, ota1 held at DC in phase 2

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
.include $ROOT/benches/ibias_mirror.inc
.include $ROOT/benches/ota1_wires.inc
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/int1.spice
VCM cms 0 {vcm}
RCM cms cm 10
VRP rps 0 {vrefp}
RRP rps rp 10
VRN rns 0 {vrefn}
RRN rns rn 10

* OTA1 IN ITS INTEGRATING PHASE
* P1 = 0, P1B = VDD, P2 = VDD, P2B = 0, choppers static with C1 high (CHOP low). Bias and ota1 both carry this sample's mismatch.
XIB ib vdd ibias_mirror
RPD pd 0 1k
XB ib pd vbn vbnc vbp vbpc vdd 0 bias
XOTA sumn sump outp outn cmo cmo cm 0 vdd vdd 0 vdd 0 0 vdd vbn vbnc vbp vbpc vdd 0 ota1
* ota1 wire estimates
XWOTA outp outn xota.foldp xota.foldn xota.sinkp xota.sinkn xota.tail cmo cmo xota.gp xota.gn xota.casp xota.casn xota.kasp xota.kasn 0 ota1_wires

* INT1'S NETWORK
* Phase 2 levels, D = 1.
VP1EB p1eb 0 {vdd}
VP2EB p2eb 0 0
VSI si 0 0
VSIB sib 0 {vdd}
VSS ss 0 0
VSSB ssb 0 {vdd}
VFD fd 0 {vdd}
VFDB fdb 0 0
VFN fn 0 0
VFNB fnb 0 {vdd}
XNET cm cm bp bn trp trn sump sumn outp outn rp rn p1eb p2eb si sib ss ssb fd fdb fn fnb vdd 0 int1_network

* DC POINT
* Bench inductors close the loops at DC only, as in the loop benches. Each summing node sits
* VCMI - VCM above its output, and CMO takes the output mean shifted by VBN - VCM. The mean is
* taken through resistors, because inductors there would short the outputs together at DC.
LDP outp ldp 1e9
VDP sump ldp {vrefp - vcm}
LDN outn ldn 1e9
VDN sumn ldn {vrefp - vcm}
RCP outp lcm 100meg
RCN outn lcm 100meg
ECM lsh lcm vbn cm 1
LSH lsh cmo 1e9

* TOP-PLATE NODE, FOR THE FACTOR TO THE INPUT
* An offset at the summing node moves the charge of every capacitor on Cs1's top plate, so it
* reaches the input times Ctop/Cs1. Ctop is Cs1, the trim array at code 32 in phase 1, both
* top-plate switches off and int1's wire estimate, read by AC at this corner on a second copy of
* the network. Its P bottom plate is held through VCS, whose current is Cs1's alone.
VTOP top 0 dc {vrefp} ac 1
VCS bpf rn 0
VTRN trnf 0 {vrefp}
VOFF off 0 {vdd}
XNETF cm cm bpf rn top trnf rp rp cm cm rp rn off off 0 off 0 off 0 off 0 off vdd 0 int1_network
XTRIM vdd 0 0 0 0 0 pd rp rn vdd 0 0 vdd top trnf vdd 0 trimdac
CWT top 0 80f

.control
set num_threads=1
save cm sump sumn outp outn vtop#branch vcs#branch

* DC CHECK
op
let cm0 = v(cm)
let cmout = (v(outp) + v(outn))/2
let cmerr = abs(cmout - cm0)
* Mismatch moves the output common mode of a true operating point by up to 22 mV (ff_hot), while
* a false point sits near a rail, so this guard stops at 50 mV.
if cmerr gt 0.05
  echo "error: output common mode off VCM by $&cmerr V"
  quit 1
end
let vos = v(sump) - v(sumn)

* TOP-PLATE FACTOR
ac lin 1 1e6 1e6
let ctop = abs(imag(i(vtop)))/(2*pi*1e6)
let cs1 = abs(imag(i(vcs)))/(2*pi*1e6)
let factor = ctop/cs1
if factor lt 1 or factor gt 2
  echo "error: top-plate factor $&factor out of range"
  quit 1
end

let ota_mv = 1e3*op1.vos
let offset = ota_mv*factor
echo "ota_offset_mv = $&ota_mv"
echo "top_factor = $&factor"
echo "offset_mv = $&offset"
.endc
.end
