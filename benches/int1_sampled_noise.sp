Sampled kT/C noise of int1's switch and capacitor network in each phase, referred to the modulator input

.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/int1.spice

* SUPPLY AND REFERENCES
* Ideal sources, so that only the network and the trim array make noise and the two copies stay apart.
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VRP rp 0 {vrefp}
VRN rn 0 {vrefn}

* PHASE 1
* Bottom plates on the input, top plates on VREFP through VTOP1, whose current is the charge that
* the top plates keep when XMTCP and XMTCN open. VTOP1 carries both sides, so its noise is that of
* their difference once the trim divider, which feeds both sides alike, is taken out.
VP1EB_1 p1eb_1 0 0
VP2EB_1 p2eb_1 0 {vdd}
VSI_1 si_1 0 {vdd}
VSIB_1 sib_1 0 0
VSS_1 ss_1 0 0
VSSB_1 ssb_1 0 {vdd}
VFD_1 fd_1 0 0
VFDB_1 fdb_1 0 {vdd}
VFN_1 fn_1 0 0
VFNB_1 fnb_1 0 {vdd}
VINP1 vinp1 0 dc {vcm} ac 1
VTOP1 top1 0 {vrefp}
XNET1 vinp1 cm bp1 bn1 trp1 trn1 rp rp cm cm top1 rn
+ p1eb_1 p2eb_1 si_1 sib_1 ss_1 ssb_1 fd_1 fdb_1 fn_1 fnb_1 vdd 0 int1_network
* An operating point leaves the boost capacitors uncharged and the input switches barely on, so
* VDD is held across them, as the off phase leaves it.
VBOOSTP xnet1.xsip.cp xnet1.xsip.cn {vdd}
VBOOSTN xnet1.xsin.cp xnet1.xsin.cn {vdd}
XTRIM1 vdd 0 0 0 0 0 0 rp rn vdd 0 0 vdd trp1 trn1 vdd 0 trimdac
CWTP1 trp1 0 80f
CWTN1 trn1 0 80f
CWBP1 bp1 0 80f
CWBN1 bn1 0 80f
HQ1 q1 0 VTOP1 1

* PHASE 2
* D = 1: the P plate on VREFP, the N plate on VREFN, the top plates on summing nodes held by VSP2
* and VSN2 in place of ota1, whose own noise is counted in ota1_noise.
VP1EB_2 p1eb_2 0 {vdd}
VP2EB_2 p2eb_2 0 0
VSI_2 si_2 0 0
VSIB_2 sib_2 0 {vdd}
VSS_2 ss_2 0 0
VSSB_2 ssb_2 0 {vdd}
VFD_2 fd_2 0 {vdd}
VFDB_2 fdb_2 0 0
VFN_2 fn_2 0 0
VFNB_2 fnb_2 0 {vdd}
VSP2 sp2 0 {vrefp}
VSN2 sn2 0 {vrefp}
XNET2 cm cm bp2 bn2 trp2 trn2 sp2 sn2 cm cm rp rn
+ p1eb_2 p2eb_2 si_2 sib_2 ss_2 ssb_2 fd_2 fdb_2 fn_2 fnb_2 vdd 0 int1_network
XTRIM2 vdd 0 0 0 0 0 0 rp rn 0 vdd vdd 0 trp2 trn2 vdd 0 trimdac
CWTP2 trp2 0 80f
CWTN2 trn2 0 80f
CWBP2 bp2 0 80f
CWBN2 bn2 0 80f
HQ2P q2 q2n VSP2 1
HQ2N q2n 0 VSN2 -1

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is chosen here whatever the header sets.
option sparse

* DC CHECK
op
let err1 = max(abs(v(trp1) - v(rp)), abs(v(bp1) - v(cm)))
let err2 = max(abs(v(trp2) - v(rp)), max(abs(v(bp2) - v(rp)), abs(v(bn2) - v(rn))))
if err1 gt 0.01 or err2 gt 0.01
  echo "error: a held switch is not on (phase 1 off by $&err1 V, phase 2 by $&err2 V)"
  quit 1
end

* CS1 SEEN FROM THE INPUT
* The charge that 1 V on VINP puts through the P top-plate switch, well below the network's pole.
ac lin 1 100k 100k
let cs = abs(imag(i(vtop1)))/(2*pi*100e3)
if cs lt 1.5e-12 or cs gt 3e-12
  echo "error: Cs1 reads $&cs F from the input"
  quit 1
end
set cs = "$&cs"
let cs1_pf = 1e12*cs
echo "cs1_pf = $&cs1_pf"

* NOISE OF EACH PHASE
* The current density over (2 pi f)^2 is the charge density, integrated well past the network's
* pole. The phase lasts 180 ns, so the charge has settled to this variance at the phase's end as
* long as the equivalent time constant stays under a tenth of it.
set total = 0
foreach phase 1 2
  noise v(q{$phase}) vinp1 dec 20 1k 100g 1
  setplot previous
  let charge = (onoise_spectrum/(2*pi*frequency))^2
  if $phase = 1
    foreach k 1 2 3 4 5 6 7 8 9 10 11
      set body = onoise_r.xtrim1.xr{$k}.rbody
      set head = onoise_r.xtrim1.xr{$k}.rhead
      let charge = charge - ($body^2 + $head^2)/(2*pi*frequency)^2
    end
  end
  let running = integ(charge)
  let variance = running[length(running) - 1]
  if variance le 0
    echo "error: phase $phase shows no noise"
    quit 1
  end
  let bandwidth = variance/charge[0]
  let tau_ns = 1e9/(4*bandwidth)
  if tau_ns gt 18
    echo "error: phase $phase settles with $&tau_ns ns, too slow to read as settled"
    quit 1
  end
  let bandwidth_mhz = bandwidth/1e6
  let sample_uv = 1e6*sqrt(variance)/$cs
  echo "phase{$phase}_bw_mhz = $&bandwidth_mhz"
  echo "phase{$phase}_sample_uv = $&sample_uv"
  let sum = $total + variance
  set total = "$&sum"
end

* IN BAND
* Each sample's noise spreads evenly from 0 to fs/2, and 1/OSR (OSR 128) of it lies in band.
let sampled_uv = 1e6*sqrt($total/128)/$cs
echo "sampled_uv = $&sampled_uv"
.endc
.end
