.subckt bias IBIAS VBN VBNC VBP VBPC VDD VSS

* INPUT DIODE
XMIN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 units of 2 uA, takes the 10 uA

* SINKS FROM THE INPUT DIODE
XMNP VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 uA for the PMOS reference
XMNC VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 uA for the PMOS cascode gate

* PMOS REFERENCE
* The source device sees the same drain level as the OTA sources, so the mirror ratio holds at every supply.
XMPS pref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; OTA source unit, 2 uA each
XMPC VBP VBPC pref VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=5 mult=5 ad=1.088 as=1.088 pd=8.08 ps=8.08 ; OTA cascode unit

* PMOS CASCODE GATE
* 4 uA through 65 kohm puts 0.26 V across the PMOS sources, above their 0.2 V of saturation at ff_hot.
XRP VDD vpdrop VSS sky130_fd_pr__res_high_po w=0.35 l=64.2 ; 65 kohm
XMPD vpdrop VBPC VBPC VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=2 mult=2 ad=1.088 as=1.088 pd=8.08 ps=8.08 ; cascode unit density

* NMOS REFERENCE
XMPN nfeed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA
XMPNC VBN VBPC nfeed VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=5 mult=5 ad=1.088 as=1.088 pd=8.08 ps=8.08 ; cascode unit
XMNRC VBN VBNC nref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; OTA NMOS cascode unit
XMNR nref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; OTA sink unit at the sink drain level

* NMOS CASCODE GATE
* 4 uA through 100 kohm holds the OTA sinks 0.4 V above VSS, above their 0.33 V of saturation at ff_hot.
XMPB nbfeed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 4 uA
XMPBC VBNC VBPC nbfeed VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=2 mult=2 ad=1.088 as=1.088 pd=8.08 ps=8.08 ; cascode unit
XMND VBNC VBNC nbdrop VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS cascode unit density
XRN nbdrop VSS VSS sky130_fd_pr__res_high_po w=0.35 l=98.6 ; 100 kohm

* DECOUPLING
* VBN also feeds the CMFB refresh caps of both OTAs.
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF
XCBNC VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
XCBP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
XCBPC VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* WIRES
CWBN VBN VSS 20f
CWBNC VBNC VSS 20f
CWBP VBP VSS 20f
CWBPC VBPC VSS 20f
.ends
