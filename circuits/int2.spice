.subckt int2 INP INN OUTP OUTN VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB FD FDB FN FNB
+ VBN VBNC VBP VBPC VDD VSS

* SAMPLING OF INT1
XSAP INP BAP P1 P1B VDD VSS bootsw
XSAN INN BAN P1 P1B VDD VSS bootsw
XSBP INP BBP P1 P1B VDD VSS bootsw
XSBN INN BBN P1 P1B VDD VSS bootsw

* CS2A RETURN
* Both plates go to VCM rather than being shorted together. A bootstrapped switch draws
* about 40 fC from its input each time it closes, and a floating plate pair would hand that
* charge to the summing nodes every cycle.
XSVP VCM BAP P2 P2B VDD VSS bootsw
XSVN VCM BAN P2 P2B VDD VSS bootsw

* CS2B REFERENCE SWITCHES
XMRPP BBP FDB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6.7 kohm at ss_cold, 1.7 ns with 0.25 pF
XMRPN BBP FN VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5.3 kohm at ss_cold
XMRNP BBN FNB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of XMRPP
XMRNN BBN FD VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of XMRPN

* SAMPLING CAPACITORS
XCAP TOPP BAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF, a2 - b2 = 0.125
XCAN TOPN BAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF
XCBP TOPP BBP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF, b2 = 0.125
XCBN TOPN BBN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF

* TOP PLATES
XMTCP TOPP P1EB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; to VREFP, 3.2 kohm at ss_cold, 1.6 ns
XMTCN TOPN P1EB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; to VREFP
XMTSP TOPP P2EB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; to the summing node
XMTSN TOPN P2EB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; to the summing node

* INTEGRATING CAPACITORS
XCIP SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCIN SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF

* AMPLIFIER
XOTA SUMN SUMP OUTP OUTN CMFB CMFB VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS ota2

* WIRE LOAD ESTIMATES
CWSP SUMP VSS 30f
CWSN SUMN VSS 30f
CWTP TOPP VSS 30f
CWTN TOPN VSS 30f
CWAP BAP VSS 20f
CWAN BAN VSS 20f
CWBP BBP VSS 20f
CWBN BBN VSS 20f
CWOP OUTP VSS 50f
CWON OUTN VSS 50f

* Wires inside each bootstrapped switch. bootsw itself holds devices only, because int1 draws it.
* The boost plate's bottom side carries about 12 fF of its own to the substrate.
CWAPP xsap.cp VSS 3f
CWAPN xsap.cn VSS 12f
CWAPG xsap.g VSS 2f
CWANP xsan.cp VSS 3f
CWANN xsan.cn VSS 12f
CWANG xsan.g VSS 2f
CWBPP xsbp.cp VSS 3f
CWBPN xsbp.cn VSS 12f
CWBPG xsbp.g VSS 2f
CWBNP xsbn.cp VSS 3f
CWBNN xsbn.cn VSS 12f
CWBNG xsbn.g VSS 2f
CWVPP xsvp.cp VSS 3f
CWVPN xsvp.cn VSS 12f
CWVPG xsvp.g VSS 2f
CWVNP xsvn.cp VSS 3f
CWVNN xsvn.cn VSS 12f
CWVNG xsvn.g VSS 2f
.ends int2
