.include int1.spice
.include int2.spice

.subckt dsm VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK SHORT CHOP PD
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT

* BIAS
XBIAS IBIAS PD VBN VBNC VBP VBPC VDD VSS bias

* CLOCKS
XCLK CLK D DB SHORT CHOP PD P1 P1B P1E P1EB P2 P2B P2E P2EB CLKQ SI SIB SS SSB FD FDB FN FNB
+ C1 C1B C2 C2B VDD VSS clkgen

* LOOP
XINT1 VINP VINN O1P O1N TRP TRN VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SI SIB SS SSB FD FDB FN FNB C1 C1B C2 C2B
+ VBN VBNC VBP VBPC VDD VSS int1
XTRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VREFP VREFN P1 P1B P2 P2B TRP TRN VDD VSS trimdac
XINT2 O1P O1N O2P O2N VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB FD FDB FN FNB
+ VBN VBNC VBP VBPC VDD VSS int2
XQ O2P O2N CLKQ D DB VDD VSS quant

* OUTPUT DRIVER
* A NAND of D and not PD holds DOUT low through a power-down.
XMD0P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static control, minimum
XMD0N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum
XMD1P DOUTB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on D
XMD1Q DOUTB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMD1P
XMD1N DOUTB D DOUTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on D
XMD1M DOUTS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, so the stack stays near XMD1N's drive
XMD2P DOUT DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 ns into 1 pF
XMD2N DOUT DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 ns into 1 pF

* WIRE LOAD ESTIMATES
CWO1P O1P VSS 50f
CWO1N O1N VSS 50f
CWO2P O2P VSS 30f
CWO2N O2N VSS 30f
CWD D VSS 20f
CWDB DB VSS 20f
.ends dsm
