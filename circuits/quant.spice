.subckt quant INP INN CLKQ D DB VDD VSS

* FIRST STRONG-ARM
XMtail tail CLKQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; integration current
XMinp dn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 mV pair sigma
XMinn dp INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 mV pair sigma

* The first latch is low threshold, so MN and MP start to fall once DN and DP are a low
* threshold below VDD. This shortens the hold at a small cost in offset.
XMccp mn mp dn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; first latch, light load on DN
XMccn mp mn dp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; first latch, light load on DP

* PRECHARGE
XMpdn dn CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpdp dp CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpmn mn CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpmp mp CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns

* SECOND STRONG-ARM
* MN and MP stall near an NMOS threshold when the input is small, which leaves a standard
* PMOS little gate drive at ss_cold. The PMOS here are low threshold (0.35 um is their shortest),
* so the second latch turns on earlier and regenerates with more current.
XMpip xp mn VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate load on MN sets the width
XMpin xn mp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate load on MP sets the width
XMpcp vop von xp VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second latch, drives the NOR latch
XMpcn von vop xn VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second latch, drives the NOR latch
XMnip vop mn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds VOP low in reset, narrow to fight the rise little
XMnin von mp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds VON low in reset, narrow to fight the rise little

* The NMOS pair pulls the losing output to VSS, which would otherwise float near mid-supply
* when the second latch resolves before the first. It is low threshold so that it joins the
* regeneration while VOP and VON are still low. The side that must flip the NOR latch sees
* its Miller load, so a narrower pair let the last decision hold the next one by up to 16 uV.
XMncp vop von VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; outruns the NOR latch load
XMncn von vop VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; outruns the NOR latch load

* Clear xp and xn in reset, so the last decision leaves no charge behind.
XMrxp xp clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset only
XMrxn xn clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset only
XMckn clkb CLKQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives two small gates
XMckp clkb CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two small gates

* NOR LATCH
XMlpd1 dh VON VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two in series pull D up
XMlpd2 D DB dh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two in series pull D up
XMlnd1 D VON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fast fall starts the rise of DB
XMlnd2 D DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-down
XMlpb1 bh VOP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two in series pull DB up
XMlpb2 DB D bh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two in series pull DB up
XMlnb1 DB VOP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fast fall starts the rise of D
XMlnb2 DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-down

* WIRE LOAD ESTIMATES
CWDN dn VSS 2f
CWDP dp VSS 2f
CWMN mn VSS 2f
CWMP mp VSS 2f
CWOP vop VSS 2f
CWON von VSS 2f
CWD D VSS 5f
CWDB DB VSS 5f

.ends
