ota1 noise in int1's integrating phase, referred to the modulator input

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
.include $ROOT/benches/ibias_mirror.inc
.include $ROOT/benches/ota1_wires.inc
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/int1.spice
VCMS vcms 0 {vcm}
RCM vcms vcm 10
VRPS vrps 0 {vrefp}
RRP vrps vrp 10
VRNS vrns 0 {vrefn}
RRN vrns vrn 10
VINS vins 0 {vcm}
RINP vins vinp 50
RINN vins vinn 50

XIB ib vdd ibias_mirror
RPD pd 0 1k
XB ib pd vbn vbnc vbp vbpc vdd 0 bias

* AMPLIFIER
* P1 = 0, P1B = VDD, P2 = VDD, P2B = 0, choppers static with C1 high (CHOP low). ngspice's .noise needs an input source, so VNP sits in
* series with one gate; the figures are read on the summing nodes themselves.
XOTA gn gp outp outn cm cm vcm 0 vdd vdd 0 vdd 0 0 vdd vbn vbnc vbp vbpc vdd 0 ota1
* ota1 wire estimates
XWOTA outp outn xota.foldp xota.foldn xota.sinkp xota.sinkn xota.tail cm cm xota.gp xota.gn xota.casp xota.casn xota.kasp xota.kasn 0 ota1_wires
VNP gp sump DC 0 AC 1
VNN gn sumn DC 0

* INT1'S NETWORK
* D = 1: the P plate on VREFP, the N plate on VREFN, the top plates on the summing nodes and the
* input switches open.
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
XNET vinp vinn bp bn trp trn sump sumn outp outn vrp vrn p1eb p2eb si sib ss ssb fd fdb fn fnb vdd 0 int1_network
CWSP sump 0 60f
CWSN sumn 0 60f
CWOP outp 0 100f
CWON outn 0 100f
CWTP trp 0 80f
CWTN trn 0 80f
CWBP bp 0 80f
CWBN bn 0 80f

* TRIM ARRAY
* Code 32, the zero code, with the phase 2 levels on its controls.
XTRIM vdd 0 0 0 0 0 pd vrp vrn 0 vdd vdd 0 trp trn vdd 0 trimdac

* TOP-PLATE NODE, FOR THE FACTOR TO THE INPUT
* A second copy of the network in phase 2, the trim array with it. VTOP drives its P summing node
* and VCS holds its P bottom plate, so their currents give Ctop through the top-plate switch and
* Cs1. Its output follows VTOP, so that Ci1 draws nothing. Its own ideal sources keep its noise
* off the summing nodes.
VTOP sumf 0 dc {vrefp} ac 0
EOUT outf cmf sumf rpf 1
VCS bpf rnf 0
VRPF rpf 0 {vrefp}
VRNF rnf 0 {vrefn}
VCMF cmf 0 {vcm}
XNETF cmf cmf bpf bnf trpf trnf sumf rpf outf cmf rpf rnf p1eb p2eb si sib ss ssb fd fdb fn fnb vdd 0 int1_network
XTRIMF vdd 0 0 0 0 0 0 rpf rnf 0 vdd vdd 0 trpf trnf vdd 0 trimdac
CWTPF trpf 0 80f

* INT2 LOAD
* int2's sampling switches are open in this phase.
CSOP outp 0 4f
CSON outn 0 4f

* DC POINT
* Inductors close the loops at DC only, as in the loop benches. They are open by 10 Hz.
LDP outp ldp 1e12
VDP sump ldp {vrefp-vcm}
LDN outn ldn 1e12
VDN sumn ldn {vrefp-vcm}
LCP outp lcm 1e12
LCN outn lcm 1e12
ECM lsh lcm vbn vcm 1
LSH lsh cm 1e12

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is chosen here whatever the header sets.
option sparse
save all

* DC CHECK
op
let cmerr = abs((v(outp)+v(outn))/2 - v(vcms))
let sumerr = max(abs(v(sump) - v(vrps)), abs(v(sumn) - v(vrps)))
echo "dc: output cm error $&cmerr V, worst summing node error $&sumerr V"
* Mismatch moves the output common mode of a true operating point by up to 22 mV (ff_hot, in the
* trim bench's samples), and the held summing nodes with it, while a false point sits near a
* rail, so both guards stop at 50 mV.
if cmerr > 0.05
  echo "error: output common mode off 0.9 V by $&cmerr V"
  quit 1
end
if sumerr > 0.05
  echo "error: summing node off 1.2 V by $&sumerr V"
  quit 1
end

* TOP-PLATE FACTOR
* The top plates hand Ci their charge once a cycle, so noise on the summing nodes reaches the
* modulator input times their capacitance over Cs1's.
alter @vnp[acmag] = 0
alter @vtop[acmag] = 1
ac lin 1 1e6 1e6
let tpf = abs(imag(i(vtop))/imag(i(vcs)))
set tpf = "$&tpf"
echo "top_plate_factor = $tpf"
alter @vtop[acmag] = 0
alter @vnp[acmag] = 1

* OTA DEVICES
* The channel noise of these devices makes the two figures. Each name carries its kit model.
set ota = ( xmip.msky130_fd_pr__nfet_01v8 xmin.msky130_fd_pr__nfet_01v8 xmt.msky130_fd_pr__nfet_01v8
+ xmsp.msky130_fd_pr__pfet_01v8 xmsn.msky130_fd_pr__pfet_01v8
+ xmcp.msky130_fd_pr__pfet_01v8_lvt xmcn.msky130_fd_pr__pfet_01v8_lvt
+ xmkp.msky130_fd_pr__nfet_01v8 xmkn.msky130_fd_pr__nfet_01v8
+ xmfp.msky130_fd_pr__nfet_01v8 xmfn.msky130_fd_pr__nfet_01v8
+ xmdp.msky130_fd_pr__nfet_01v8 xmdn.msky130_fd_pr__nfet_01v8 )

* IN-BAND RUN
* The summing nodes are the nodes that the top plates sample, so their noise is taken as it
* stands; in band it equals the OTA's input-referred noise.
let band_lo_hz = 10
let band_hi_hz = 10e3
echo "band_lo_hz = $&band_lo_hz"
echo "band_hi_hz = $&band_hi_hz"
noise v(sump,sumn) vnp dec 20 10 10k 1
let tpf = $tpf
let flick = 0
let therm = 0
foreach dev $ota
  set all = onoise_total.m.xota.{$dev}
  set flk = onoise_total.m.xota.{$dev}.1overf
  let f2 = $flk^2
  let t2 = $all^2 - $flk^2
  let flick = flick + f2
  let therm = therm + t2
  let fuv = 1e6*tpf*sqrt(f2)
  let tuv = 1e6*tpf*sqrt(t2)
  echo "share {$dev}: flicker $&fuv uV, white in band $&tuv uV"
end

* TRIM DIVIDER
* The poly divider must show noise of its own, or the resistor models are silent.
let divider = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  set r = onoise_total_r.xtrim.xr{$k}.rbody
  let divider = divider + $r^2
end
let divider_nv = 1e9*tpf*sqrt(divider)
echo "divider_nv = $&divider_nv"
if divider = 0
  echo "error: the poly resistors of the trim divider make no noise"
  quit 1
end
let all_sources_uv = 1e6*tpf*onoise_total
echo "all_sources_uv = $&all_sources_uv"
let flicker_uv = 1e6*tpf*sqrt(flick)
let thermal_density_uv = 1e6*tpf*sqrt(therm)
set therm = "$&therm"
set flicker_uv = "$&flicker_uv"
set thermal_density_uv = "$&thermal_density_uv"

* SAMPLED THERMAL NOISE
* The top plates sample the summing nodes' white noise over the whole closed-loop band once a
* cycle, and each sample spreads evenly over 0 to fs/2. The summing-node noise is integrated to
* 1 GHz, which takes in the whole band that the loop passes, and 1/OSR (OSR 128) of it is kept
* in band. Density times 10 kHz is printed beside it as thermal_density_uv, and reads lower by
* the square root of the loop's noise bandwidth over fs/2.
noise v(sump,sumn) vnp dec 20 10 1e9 1
let tpf = $tpf
let wide = 0
foreach dev $ota
  set all = onoise_total.m.xota.{$dev}
  set flk = onoise_total.m.xota.{$dev}.1overf
  let wide = wide + $all^2 - $flk^2
end
let thermal_uv = 1e6*tpf*sqrt(wide/128)
let noise_bw_mhz = wide/$therm*(10e3 - 10)/1e6
echo "noise_bw_mhz = $&noise_bw_mhz"
echo "thermal_density_uv = $thermal_density_uv"
echo "thermal_uv = $&thermal_uv"
echo "flicker_uv = $flicker_uv"
.endc
.end
