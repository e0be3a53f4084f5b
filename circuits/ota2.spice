* Typed out by scripts/ota.py ota2
.subckt ota2 INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS

* INPUT PAIR
XMIP foldn INP tail VSS sky130_fd_pr__nfet_01v8 w=21.3 l=4 ad=6.177 as=6.177 pd=43.18 ps=43.18 ; 0.17 mS at 12 uA
XMIN foldp INN tail VSS sky130_fd_pr__nfet_01v8 w=21.3 l=4 ad=6.177 as=6.177 pd=43.18 ps=43.18 ; matched to XMIP
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 24 uA, slew current 12 uA a side

* FOLDING SOURCES
* Long units near 0.2 V of saturation keep their gm per current low.
XMSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=12 mult=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 24 uA
XMSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=12 mult=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XMSP

* CASCODES
XMCP OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=6 mult=6 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; short, keeps the folding pole high
XMCN OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=6 mult=6 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; matched to XMCP
XMKP OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 12 uA
XMKN OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMKP

* SINKS
* The sink unit runs near 0.3 V of saturation, so its gm per current is low. The common-mode
* feedback steers part of the current and a fixed part on VBN carries the rest, which bounds
* the gate load on CMI against the sense caps.
XMFP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 uA fixed
XMFN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMFP
XMDP sinkp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA with CMI at VBN
XMDN sinkn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMDP

* COMMON-MODE FEEDBACK
* The refresh caps join the sense caps in phase 1, so the integrating phase carries the sense caps alone.
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.63 ; 67 fF sense
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.63 ; 67 fF sense
XCRP rpo rpi sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93 ; 33 fF, a third of the error left each cycle
XCRN rno rni sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93 ; 33 fF

XMS1N OUTP P1 rpo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, passes 0.9 V
XMS1P OUTP P1B rpo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
XMS2N CMO P1 rpi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2P CMO P1B rpi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3N VCM P2 rpo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3P VCM P2B rpo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4N VBN P2 rpi VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4P VBN P2B rpi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5N OUTN P1 rno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5P OUTN P1B rno VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6N CMO P1 rni VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6P CMO P1B rni VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7N VCM P2 rno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7P VCM P2B rno VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8N VBN P2 rni VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8P VBN P2B rni VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRES
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWfoldp foldp VSS 10f
CWfoldn foldn VSS 10f
CWsinkp sinkp VSS 5f
CWsinkn sinkn VSS 5f
CWtail tail VSS 10f
CWCMO CMO VSS 10f
CWCMI CMI VSS 5f
.ends
