.subckt bias IBIAS PD VBN VBNC VBP VBPC VDD VSS

* POWER-DOWN CONTROL
XMPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum
XMPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static control, minimum

* INPUT SWITCH
* The NMOS is low threshold, because the diode sits near 0.76 V at ss_cold, where a standard
* NMOS is barely on with its body effect and dropped 0.33 V. With PD high the pin rises to the
* source's rail and the diode's gate is clamped to VSS.
XMSWN IBIAS pdb nin VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 18 mV at ss_cold, 4 mV at tt
XMSWP IBIAS PD nin VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps where the diode sits high
XMCL nin PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate clamp, no current to carry

* INPUT DIODE
XMIN nin nin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 units of 2 uA, takes the 10 uA

* SINKS FROM THE INPUT DIODE
XMNP VBP nin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 uA for the PMOS reference
XMNC VBPC nin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 uA for the PMOS cascode gate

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

* BIAS LINE CLAMPS
* With PD high the lines sit on the rails, so every OTA branch and every bias leg is off,
* the resistor legs included.
XMCBN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; discharges 0.5 pF within a cycle
XMCBNC VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XMCBN
XMCBP VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMCBN
XMCBPC VBPC pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMCBN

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
