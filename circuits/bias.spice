.subckt bias IBIAS VBN VBNC VBP VBPC VDD VSS

* INPUT MIRROR
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, 10 uA
XM1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, pulls the PMOS reference branch
XM2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half unit, 5 uA for the cascode gate

* PMOS REFERENCE, LOW-VOLTAGE CASCODE
XM3 pref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 PMOS units, 10 uA
XM4 VBP VBPC pref VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS cascode unit, 10 uA

* PMOS CASCODE GATE
XR1 VDD vbpctop VSS sky130_fd_pr__res_high_po w=0.35 l=42 $ 43 kohm, 5 uA x 44k sets 0.22 V across the sources
XM5 vbpctop VBPC VBPC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ half cascode unit at 5 uA, same density

* NMOS REFERENCE, LOW-VOLTAGE CASCODE
XM6 nfeed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 PMOS units, 10 uA
XM7 VBN VBPC nfeed VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS cascode unit, same stack as the OTA sources
XM8 VBN VBNC nref VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ NMOS cascode unit, 10 uA
XM9 nref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, drain at the OTA sink level

* NMOS CASCODE GATE
XM10 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit, 5 uA
XM11 VBNC VBNC nrbot VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ half cascode unit at 5 uA, same density
XR2 nrbot VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58 $ 59 kohm, 5 uA x 60k puts the sinks at 0.3 V

* DECOUPLING
XC1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.46 pF, holds the CMFB refresh level
XC2 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRES
C1 VBN VSS 20f
C2 VBNC VSS 20f
C3 VBP VSS 20f
C4 VBPC VSS 20f
.ends
