.subckt quant INP INN CLKQ D DB VDD VSS

* FIRST STRONG-ARM
XMtail tail CLKQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; integration current
XMinp dn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 mV pair sigma
XMinn dp INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.7 mV pair sigma
XMccp mn mp dn VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first latch, longer for matching
XMccn mp mn dp VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first latch, longer for matching

* PRECHARGE
XMpdn dn CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpdp dp CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpmn mn CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns
XMpmp mp CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in a few ns

* SECOND STRONG-ARM
XMpip xp mn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; driven by the first latch
XMpin xn mp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; driven by the first latch
XMpcp vop von xp VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second latch
XMpcn von vop xn VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second latch
XMnip vop mn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds VOP low in reset
XMnin von mp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds VON low in reset

* The second latch can resolve before the first one near the offset, and then the
* losing output floated near mid-supply. This pair pulls it to VSS.
XMncp vop von VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; losing output to VSS
XMncn von vop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; losing output to VSS

* Clear xp and xn in reset, so the last decision leaves no charge behind.
XMrxp xp clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset only
XMrxn xn clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset only
XMckn clkb CLKQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives two small gates
XMckp clkb CLKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two small gates

* NOR LATCH
XMlpd1 dh VON VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series pull D up
XMlpd2 D DB dh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series pull D up
XMlnd1 D VON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down
XMlnd2 D DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down
XMlpb1 bh VOP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series pull DB up
XMlpb2 DB D bh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series pull DB up
XMlnb1 DB VOP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down
XMlnb2 DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down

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
