* Typed out by scripts/ota.py ota1
.subckt ota1 INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS

* INPUT PAIR
XMIP foldn INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 512 um2 for flicker, short and wide for weak inversion at 48 uA
XMIN foldp INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matched to XMIP
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 96 uA, slew current 48 uA a side

* FOLDING SOURCES
* Long units near 0.2 V of saturation keep their gm per current low.
XMSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=42 mult=42 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 84 uA
XMSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 m=42 mult=42 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XMSP

* CASCODES
XMCP OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=18 mult=18 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; short, keeps the folding pole high
XMCN OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.75 m=18 mult=18 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; matched to XMCP
XMKP OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 36 uA
XMKN OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMKP

* SINKS
* The sink unit runs near 0.3 V of saturation, so its gm per current is low. The common-mode
* feedback steers part of the current and a fixed part on VBN carries the rest, which bounds
* the gate load on CMI against the sense caps.
XMFP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA fixed
XMFN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMFP
XMDP sinkp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 uA with CMI at VBN
XMDN sinkn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMDP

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
