.subckt int1_network VINP VINN BP BN TRP TRN SUMP SUMN OUTP OUTN VREFP VREFN
+ P1EB P2EB SI SIB SS SSB FD FDB FN FNB VDD VSS

* INPUT SAMPLING
XSIP VINP BP SI SIB VDD VSS bootsw
XSIN VINN BN SI SIB VDD VSS bootsw
XSHORT BP BN SS SSB VDD VSS bootsw

* REFERENCE SWITCHES
* P plate to VREFP when D, to VREFN when DB; N plate the other way
XMRPP BP FDB VREFP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.7 kohm at ss_cold, 3.4 ns with Cs1
XMRPN BP FN VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.9 kohm at ss_cold
XMRNP BN FNB VREFP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror of XMRPP
XMRNN BN FD VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror of XMRPN

* SAMPLING CAPACITORS
* Units of 0.5 pF, so that Cs1 and Ci1 share one common-centroid array.
XCSP TRP BP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=4 mult=4 ; 2 pF, a1 = b1 = 0.25
XCSN TRN BN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=4 mult=4 ; 2 pF

* TOP PLATES
* Top plates leave VREFP on the early phase, so the sample is taken on the bottom plates' edge.
XMTCP TRP P1EB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; to VREFP, 0.9 kohm at ss_cold
XMTCN TRN P1EB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; to VREFP
XMTSP TRP P2EB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; to the summing node, 1.4 ns with Cs1
XMTSN TRN P2EB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; to the summing node

* INTEGRATING CAPACITORS
* SUMP takes the VINP path and feeds back from OUTP, so it is the inverting input of ota1.
XCIP SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=16 mult=16 ; 8 pF
XCIN SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=16 mult=16 ; 8 pF

.ends int1_network

.subckt int1 VINP VINN OUTP OUTN TRP TRN VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SI SIB SS SSB FD FDB FN FNB C1 C1B C2 C2B
+ VBN VBNC VBP VBPC VDD VSS

* SWITCHES AND CAPACITORS
XNET VINP VINN BP BN TRP TRN SUMP SUMN OUTP OUTN VREFP VREFN
+ P1EB P2EB SI SIB SS SSB FD FDB FN FNB VDD VSS int1_network

* AMPLIFIER
XOTA SUMN SUMP OUTP OUTN CMFB CMFB VCM P1 P1B P2 P2B C1 C1B C2 C2B VBN VBNC VBP VBPC VDD VSS ota1

.ends int1
