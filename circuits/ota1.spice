.subckt ota1 INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS

* INPUT PAIR
XM1 foldn INP tail VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 256 um2 for the flicker budget, 37 uA
XM2 foldp INN tail VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 256 um2 for the flicker budget, 37 uA
XM0 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 7 NMOS units, 70 uA, 35 uA of slew a side

* FOLDING SOURCES
XM3 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 15 PMOS units, 75 uA at 0.22 V
XM4 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 15 PMOS units, 75 uA at 0.22 V

* CASCODES
XM5 OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 cascode units, low threshold for headroom at 1.62 V
XM6 OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 cascode units, low threshold for headroom at 1.62 V
XM7 OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=4 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 4 cascode units, 40 uA, gain about 100
XM8 OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=4 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 4 cascode units, 40 uA, gain about 100

* SINKS UNDER COMMON-MODE CONTROL
XM9 sinkp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 NMOS units, 40 uA at CMI = VBN
XM10 sinkn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 NMOS units, 40 uA at CMI = VBN

* COMMON-MODE FEEDBACK
* The switched caps sit across the outputs in phase 1, so that phase 2 carries only the sense caps.
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 0.2 pF, keeps the sense divider above 0.6
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 0.2 pF
XCSP cspo cspi sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 0.1 pF, a third of the error left each cycle
XCSN csno csni sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 0.1 pF

XS1N OUTP P1 cspo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low-threshold gate, 17 kohm at 0.9 V at ss_cold
XS1P OUTP P1B cspo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS for a flat on-resistance
XS2N CMO P1 cspi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS2P CMO P1B cspi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P
XS3N VCM P2 cspo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS3P VCM P2B cspo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P
XS4N VBN P2 cspi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS4P VBN P2B cspi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P

XS5N OUTN P1 csno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS5P OUTN P1B csno VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P
XS6N CMO P1 csni VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS6P CMO P1B csni VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P
XS7N VCM P2 csno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS7P VCM P2B csno VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P
XS8N VBN P2 csni VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XS1N
XS8P VBN P2B csni VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XS1P

* WIRES
C1 OUTP VSS 20f
C2 OUTN VSS 20f
C3 foldp VSS 10f
C4 foldn VSS 10f
C5 CMO VSS 10f
C6 CMI VSS 5f
C7 tail VSS 10f
.ends
