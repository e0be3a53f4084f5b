* Typed out by scripts/ota.py ota1
.subckt ota1 INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B C1 C1B C2 C2B VBN VBNC VBP VBPC VDD VSS

* INPUT PAIR
XMIP foldn gp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 512 um2 for flicker, short and wide for weak inversion at 56 uA
XMIN foldp gn tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matched to XMIP
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=56 mult=56 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 112 uA, slew current 56 uA a side

* FOLDING SOURCES
* Long units near 0.2 V of saturation keep their gm per current low.
XMSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=46 mult=46 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 92 uA
XMSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=46 mult=46 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XMSP

* CASCODES
XMCP OUTP VBPC casp VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=18 mult=18 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; short, keeps the folding pole high
XMCN OUTN VBPC casn VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=18 mult=18 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; matched to XMCP
XMKP OUTP VBNC kasp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 36 uA
XMKN OUTN VBNC kasn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMKP

* SINKS
* The sink unit runs near 0.3 V of saturation, so its gm per current is low. The common-mode
* feedback steers part of the current and a fixed part on VBN carries the rest, which bounds
* the gate load on CMI against the sense caps.
XMFP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA fixed
XMFN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMFP
XMDP sinkp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 uA with CMI at VBN
XMDN sinkn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMDP

* INPUT CHOPPER
* About 130 ohm at ss_cold, a pole near 0.2 ns with the pair's gate.
XMXIP1 INP C1B gp VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 60 um, the pole into the pair's gate
XMXIN1 INN C1B gn VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matched to XMXIP1
XMXIP2 INP C2B gn VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matched to XMXIP1
XMXIN2 INN C2B gp VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matched to XMXIP1

* FOLDING CHOPPER
* Each switch carries up to the full source current while slewing, and its drop comes off the
* sources' saturation margin.
XMXFP1 foldp C1B casp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 160 ohm at ss_cold
XMXFN1 foldn C1B casn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XMXFP1
XMXFP2 foldp C2B casn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XMXFP1
XMXFN2 foldn C2B casp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XMXFP1

* SINK CHOPPER
XMXKP1 kasp C1 sinkp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 190 ohm at ss_cold
XMXKN1 kasn C1 sinkn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMXKP1
XMXKP2 kasp C2 sinkn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMXKP1
XMXKN2 kasn C2 sinkp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMXKP1

* COMMON-MODE FEEDBACK
* The refresh caps join the sense caps in phase 1, so the integrating phase carries the sense caps alone.
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF sense
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF sense
XCRP rpo rpi sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, a third of the error left each cycle
XCRN rno rni sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF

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

* LOAD
* Holds the loop's noise bandwidth near the settling need, so that the sampled thermal noise
* stays in its budget.
XCLD OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8 ; 1147 fF across the outputs

.ends
