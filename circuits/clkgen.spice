.subckt clkgen CLK D DB SHORT CHOP PD P1 P1B P1E P1EB P2 P2B P2E P2EB CLKQ SI SIB SS SSB FD FDB FN FNB C1 C1B C2 C2B VDD VSS

* INPUTS
XMi1n ckb0 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock input
XMi1p ckb0 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock input
XMi2n ck0 ckb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharpens the edge
XMi2p ck0 ckb0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharpens the edge
XMs1n shb SHORT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMs1p shb SHORT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMs2n shi shb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMs2p shi shb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMp1n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMp1p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMp2n pdi pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMp2p pdi pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMo1n chb CHOP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMo1p chb CHOP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMo2n chi chb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control
XMo2p chi chb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
XMq1n dinv D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the quantizer
XMq1p dinv D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the quantizer
XMq2n dbinv DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the quantizer
XMq2p dbinv DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the quantizer

* PHASE 1 CHAIN
* Phase 1 starts once CLK is high and P2 has fallen. PD holds both chain inputs low, so every
* phase, and CLKQ, stays low.
XMa1n1 n1 ckb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; chain input
XMa1n2 n1 P2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; chain input
XMa1n3 n1 pdi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; power-down
XMa1p0 n1y pdi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three, as strong as the pair was
XMa1p1 n1x ckb0 n1y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three
XMa1p2 n1 P2 n1x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three

* The long pull-down and its gate capacitor set the non-overlap. A MOS capacitor
* is used because it has no capacitor corner, so the delay tracks the devices only.
XMb1n a1 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; non-overlap delay
XMb1p a1 n1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rise
XMb1c VSS a1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; non-overlap delay
XMc1n e1 a1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, slow input
XMc1p e1 a1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, slow input
XMc2n e1b e1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a driver and the delay
XMc2p e1b e1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives a driver and the delay
XMc3n e1x e1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a driver
XMc3p e1x e1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives a driver

* The second long pull-down sets how far P1E leads P1.
XMd1n b1 e1b VSS VSS sky130_fd_pr__nfet_01v8 L=1.6 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; early-phase lead
XMd1p b1 e1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rise
XMd1c VSS b1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; early-phase lead
XMe1n l1b b1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, slow input
XMe1p l1b b1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, slow input
XMe2n l1 l1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the late drivers
XMe2p l1 l1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the late drivers
XMe3n l1x l1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the late drivers
XMe3p l1x l1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the late drivers

* PHASE 1 DRIVERS
XMf1n P1E e1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 pF of switch gates
XMf1p P1E e1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 pF of switch gates
XMf2n P1EB e1x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 pF of switch gates
XMf2p P1EB e1x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 pF of switch gates
XMf3n P1 l1x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.2 pF of switch gates
XMf3p P1 l1x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 0.2 pF of switch gates
XMf4n P1B l1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.2 pF of switch gates
XMf4p P1B l1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 0.2 pF of switch gates
XMf5n CLKQ l1x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quantizer clock only
XMf5p CLKQ l1x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sharp rise starts the decision

* SI = P1 and not SHORT
XMg1n1 SI l1x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMg1n2 SI shi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMg1p1 sih shi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series pair, 0.15 pF
XMg1p2 SI l1x sih VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series pair, 0.15 pF
XMg2n1 sibl l1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, 0.15 pF
XMg2n2 SIB shb sibl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, 0.15 pF
XMg2p1 SIB l1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMg2p2 SIB shb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF

* SS = P1 and SHORT
XMh1n1 SS l1x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMh1n2 SS shb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMh1p1 ssh shb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series pair, 0.15 pF
XMh1p2 SS l1x ssh VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series pair, 0.15 pF
XMh2n1 ssbl l1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, 0.15 pF
XMh2n2 SSB shi ssbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, 0.15 pF
XMh2p1 SSB l1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMh2p2 SSB shi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF

* PHASE 2 CHAIN
* Phase 2 starts once CLK is low and P1 has fallen.
XMa2n1 n2 ck0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; chain input
XMa2n2 n2 P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; chain input
XMa2n3 n2 pdi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; power-down
XMa2p0 n2y pdi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three
XMa2p1 n2x ck0 n2y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three
XMa2p2 n2 P1 n2x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three

XMb2n a2 n2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; non-overlap delay
XMb2p a2 n2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rise
XMb2c VSS a2 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; non-overlap delay
XMc4n e2 a2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, slow input
XMc4p e2 a2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, slow input
XMc5n e2b e2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a driver and the delay
XMc5p e2b e2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives a driver and the delay
XMc6n e2x e2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a driver
XMc6p e2x e2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives a driver

XMd2n b2 e2b VSS VSS sky130_fd_pr__nfet_01v8 L=1.6 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; early-phase lead
XMd2p b2 e2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rise
XMd2c VSS b2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; early-phase lead
XMe4n l2b b2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, slow input
XMe4p l2b b2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, slow input
XMe5n l2 l2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the late drivers
XMe5p l2 l2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the late drivers
XMe6n l2x l2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the late drivers
XMe6p l2x l2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the late drivers

* PHASE 2 DRIVERS
XMf6n P2E e2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 pF of switch gates
XMf6p P2E e2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 pF of switch gates
XMf7n P2EB e2x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 pF of switch gates
XMf7p P2EB e2x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 pF of switch gates
XMf8n P2 l2x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.2 pF of switch gates
XMf8p P2 l2x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 0.2 pF of switch gates
XMf9n P2B l2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.2 pF of switch gates
XMf9p P2B l2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 0.2 pF of switch gates

* FD = P2 and D and not DB
XMj1n1 FD l2x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMj1n2 FD dinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMj1n3 FD DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMj1p1 fdh1 dinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMj1p2 fdh2 DB fdh1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMj1p3 FD l2x fdh2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMj2n1 fdbl1 l2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMj2n2 fdbl2 D fdbl1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMj2n3 FDB dbinv fdbl2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMj2p1 FDB l2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMj2p2 FDB D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMj2p3 FDB dbinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF

* FN = P2 and DB and not D
XMk1n1 FN l2x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMk1n2 FN dbinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMk1n3 FN D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.15 pF
XMk1p1 fnh1 dbinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMk1p2 fnh2 D fnh1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMk1p3 FN l2x fnh2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series three, 0.15 pF
XMk2n1 fnbl1 l2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMk2n2 fnbl2 DB fnbl1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMk2n3 FNB dinv fnbl2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series three, 0.15 pF
XMk2p1 FNB l2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMk2p2 FNB DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF
XMk2p3 FNB dinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.15 pF

* CHOPPER COUNTER
* Five toggle stages count the phase 1 chain input while CHOP is high, and the last one's carry
* clocks the toggle flip-flop, so C1 and C2 swap every 32 cycles. The chain input rises once P2
* has fallen, so every stage and the toggle change while ota1 is not integrating. CHOP low or PD
* high holds every stage and the toggle at zero with C1 high, and the first toggle comes at the
* 32nd phase 1 after CHOP rises. Raise CHOP in phase 2 (a rise in phase 1 may count that phase)
* and after the supply is up, or hold PD through the ramp, because the reset sets the first state.
* The stages after the first, and the toggle, are clocked by the previous stage's falling output,
* which holds their clocks high in reset with the slaves transparent. The reset therefore acts on
* each master too, or a master's stale state would reach its slave when the reset lets go.
XMr1n1 runb chi runl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMr1n2 runl pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMr1p1 runb chi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMr1p2 runb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMr2n run runb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets eleven latches
XMr2p run runb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; resets eleven latches
XMt1n1 tkn n1 tkl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate, light load on n1
XMt1n2 tkl chi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt1p1 tkn n1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt1p2 tkn chi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt2n tk tkn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage's clock
XMt2p tk tkn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first stage's clock

* stage 1
XMcnt1h1n cnt1sd cnt1sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt1h1p cnt1sd cnt1sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt1h2n cnt1mi cnt1sd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt1h2p cnt1mi cnt1sd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt1u1n cnt1m tkn cnt1mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt1u1p cnt1m tk cnt1mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt1u2n1 cnt1mb cnt1m cnt1mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt1u2n2 cnt1mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt1u2p1 cnt1mb cnt1m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt1u2p2 cnt1mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt1u3n cnt1mf cnt1mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMcnt1u3p cnt1mf cnt1mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMcnt1u4n cnt1m tk cnt1mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt1u4p cnt1m tkn cnt1mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
XMcnt1v1n cnt1s tk cnt1mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt1v1p cnt1s tkn cnt1mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt1v2n1 cnt1sb cnt1s cnt1sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt1v2n2 cnt1sbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt1v2p1 cnt1sb cnt1s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt1v2p2 cnt1sb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt1v3n cnt1sf cnt1sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, clocks the next stage
XMcnt1v3p cnt1sf cnt1sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, clocks the next stage
XMcnt1v4n cnt1s tkn cnt1sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt1v4p cnt1s tk cnt1sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* stage 2
XMcnt2tn cnt2ck cnt1sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stage clock, as the toggle's
XMcnt2tp cnt2ck cnt1sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage clock, as the toggle's
XMcnt2h1n cnt2sd cnt2sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt2h1p cnt2sd cnt2sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt2h2n cnt2mi cnt2sd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt2h2p cnt2mi cnt2sd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt2u1n cnt2m cnt1sf cnt2mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt2u1p cnt2m cnt2ck cnt2mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt2u2n1 cnt2mb cnt2m cnt2mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt2u2n2 cnt2mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt2u2p1 cnt2mb cnt2m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt2u2p2 cnt2mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt2u3n cnt2mf cnt2mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMcnt2u3p cnt2mf cnt2mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMcnt2u4n cnt2m cnt2ck cnt2mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt2u4p cnt2m cnt1sf cnt2mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
XMcnt2v1n cnt2s cnt2ck cnt2mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt2v1p cnt2s cnt1sf cnt2mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt2v2n1 cnt2sb cnt2s cnt2sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt2v2n2 cnt2sbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt2v2p1 cnt2sb cnt2s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt2v2p2 cnt2sb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt2v3n cnt2sf cnt2sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, clocks the next stage
XMcnt2v3p cnt2sf cnt2sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, clocks the next stage
XMcnt2v4n cnt2s cnt1sf cnt2sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt2v4p cnt2s cnt2ck cnt2sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* stage 3
XMcnt3tn cnt3ck cnt2sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stage clock, as the toggle's
XMcnt3tp cnt3ck cnt2sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage clock, as the toggle's
XMcnt3h1n cnt3sd cnt3sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt3h1p cnt3sd cnt3sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt3h2n cnt3mi cnt3sd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt3h2p cnt3mi cnt3sd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt3u1n cnt3m cnt2sf cnt3mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt3u1p cnt3m cnt3ck cnt3mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt3u2n1 cnt3mb cnt3m cnt3mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt3u2n2 cnt3mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt3u2p1 cnt3mb cnt3m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt3u2p2 cnt3mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt3u3n cnt3mf cnt3mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMcnt3u3p cnt3mf cnt3mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMcnt3u4n cnt3m cnt3ck cnt3mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt3u4p cnt3m cnt2sf cnt3mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
XMcnt3v1n cnt3s cnt3ck cnt3mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt3v1p cnt3s cnt2sf cnt3mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt3v2n1 cnt3sb cnt3s cnt3sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt3v2n2 cnt3sbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt3v2p1 cnt3sb cnt3s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt3v2p2 cnt3sb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt3v3n cnt3sf cnt3sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, clocks the next stage
XMcnt3v3p cnt3sf cnt3sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, clocks the next stage
XMcnt3v4n cnt3s cnt2sf cnt3sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt3v4p cnt3s cnt3ck cnt3sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* stage 4
XMcnt4tn cnt4ck cnt3sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stage clock, as the toggle's
XMcnt4tp cnt4ck cnt3sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage clock, as the toggle's
XMcnt4h1n cnt4sd cnt4sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt4h1p cnt4sd cnt4sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt4h2n cnt4mi cnt4sd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt4h2p cnt4mi cnt4sd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt4u1n cnt4m cnt3sf cnt4mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt4u1p cnt4m cnt4ck cnt4mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt4u2n1 cnt4mb cnt4m cnt4mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt4u2n2 cnt4mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt4u2p1 cnt4mb cnt4m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt4u2p2 cnt4mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt4u3n cnt4mf cnt4mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMcnt4u3p cnt4mf cnt4mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMcnt4u4n cnt4m cnt4ck cnt4mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt4u4p cnt4m cnt3sf cnt4mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
XMcnt4v1n cnt4s cnt4ck cnt4mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt4v1p cnt4s cnt3sf cnt4mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt4v2n1 cnt4sb cnt4s cnt4sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt4v2n2 cnt4sbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt4v2p1 cnt4sb cnt4s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt4v2p2 cnt4sb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt4v3n cnt4sf cnt4sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, clocks the next stage
XMcnt4v3p cnt4sf cnt4sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, clocks the next stage
XMcnt4v4n cnt4s cnt3sf cnt4sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt4v4p cnt4s cnt4ck cnt4sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* stage 5
XMcnt5tn cnt5ck cnt4sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stage clock, as the toggle's
XMcnt5tp cnt5ck cnt4sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage clock, as the toggle's
XMcnt5h1n cnt5sd cnt5sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt5h1p cnt5sd cnt5sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt5h2n cnt5mi cnt5sd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMcnt5h2p cnt5mi cnt5sd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMcnt5u1n cnt5m cnt4sf cnt5mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt5u1p cnt5m cnt5ck cnt5mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt5u2n1 cnt5mb cnt5m cnt5mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt5u2n2 cnt5mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt5u2p1 cnt5mb cnt5m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt5u2p2 cnt5mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt5u3n cnt5mf cnt5mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMcnt5u3p cnt5mf cnt5mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMcnt5u4n cnt5m cnt5ck cnt5mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt5u4p cnt5m cnt4sf cnt5mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
XMcnt5v1n cnt5s cnt5ck cnt5mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMcnt5v1p cnt5s cnt4sf cnt5mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMcnt5v2n1 cnt5sb cnt5s cnt5sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMcnt5v2n2 cnt5sbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMcnt5v2p1 cnt5sb cnt5s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt5v2p2 cnt5sb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMcnt5v3n cnt5sf cnt5sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, clocks the next stage
XMcnt5v3p cnt5sf cnt5sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, clocks the next stage
XMcnt5v4n cnt5s cnt4sf cnt5sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMcnt5v4p cnt5s cnt5ck cnt5sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* CHOPPER TOGGLE
* A master-slave toggle flip-flop like the counter's stages, clocked when stage 5 falls.
XMt3n tck cnt5sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flip-flop clock
XMt3p tck cnt5sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; flip-flop clock
* master, transparent while tck is low
* The master takes the slave's output through two slow inverters. Taken straight from sb, the
* new state reached the master's input gate only 30 ps to 80 ps after the clock passed 90% of the
* supply at ff, 1.62 V and 85 C, while the gate still conducted a little.
XMh1n sbd sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMh1p sbd sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMh2n mi sbd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMh2p mi sbd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMu1n m cnt5sf mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMu1p m tck mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMu2n1 mb m mbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND with the reset, series pair
XMu2n2 mbl run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, series pair
XMu2p1 mb m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMu2p2 mb run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMu3n mf mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMu3p mf mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMu4n m tck mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMu4p m cnt5sf mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
* slave, transparent while tck is high
XMv1n s tck mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMv1p s cnt5sf mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMv2n1 sb s sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND with CHOP and not PD, series three
XMv2n2 sbl chi sbm VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND, series three
XMv2n3 sbm pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND, series three
XMv2p1 sb s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv2p2 sb chi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv2p3 sb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv3n sf sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch
XMv3p sf sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
XMv4n s cnt5sf sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMv4p s tck sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

* CHOPPER PHASES
* Cross-coupled NORs, each fed back from the other side's C line, give the non-overlap.
XMw1n1 x1 sf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR
XMw1n2 x1 C2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR, fed back
XMw1p1 x1h sf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR, series pair
XMw1p2 x1 C2 x1h VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR, series pair
XMy1n1 x1b x1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; predriver
XMy1p1 x1b x1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver
XMy1n2 x1c x1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver
XMy1p2 x1c x1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; predriver
XMz1n1 C1 x1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 pF of sink chopper gates
XMz1p1 C1 x1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.1 pF of sink chopper gates
XMz1n2 C1B x1c VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.7 pF of input and folding chopper gates
XMz1p2 C1B x1c VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.7 pF of input and folding chopper gates
XMw2n1 x2 sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR
XMw2n2 x2 C1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR, fed back
XMw2p1 x2h sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR, series pair
XMw2p2 x2 C1 x2h VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR, series pair
XMy2n1 x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; predriver
XMy2p1 x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver
XMy2n2 x2c x2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver
XMy2p2 x2c x2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; predriver
XMz2n1 C2 x2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 pF of sink chopper gates
XMz2p1 C2 x2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.1 pF of sink chopper gates
XMz2n2 C2B x2c VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.7 pF of input and folding chopper gates
XMz2p2 C2B x2c VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.7 pF of input and folding chopper gates

.ends
