.include int1.spice
.include int2.spice

.subckt dsm VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK SHORT
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT

* BIAS
XBIAS IBIAS VBN VBNC VBP VBPC VDD VSS bias

* CLOCKS
XCLK CLK D DB SHORT P1 P1B P1E P1EB P2 P2B P2E P2EB CLKQ SI SIB SS SSB FD FDB FN FNB VDD VSS clkgen

* LOOP
XINT1 VINP VINN O1P O1N TRP TRN VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SI SIB SS SSB FD FDB FN FNB
+ VBN VBNC VBP VBPC VDD VSS int1
XTRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREFP VREFN P1 P1B P2 P2B TRP TRN VDD VSS trimdac
XINT2 O1P O1N O2P O2N VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB FD FDB FN FNB
+ VBN VBNC VBP VBPC VDD VSS int2
XQ O2P O2N CLKQ D DB VDD VSS quant

* OUTPUT DRIVER
XMD1P DOUTB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on D
XMD1N DOUTB D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on D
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
