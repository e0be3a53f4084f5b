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

* CHOPPER TOGGLE
* A master-slave toggle flip-flop clocked by the phase 1 chain input, which rises once P2 has
* fallen, so the choppers change while ota1 is not integrating. CHOP low stops its clock and
* holds the slave at s = 0 through the NAND, so C1 stays high, and PD does the same. Raise CHOP
* after the supply is up, or hold PD through the ramp, because that reset sets the flip-flop's
* first state.
XMt1n1 tkn n1 tkl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate, light load on n1
XMt1n2 tkl chi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt1p1 tkn n1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt1p2 tkn chi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock gate
XMt2n tk tkn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flip-flop clock
XMt2p tk tkn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; flip-flop clock
* master, transparent while tk is low
* The master takes the slave's output through two slow inverters. Taken straight from sb, the
* new state reached the master's input gate only 30 ps to 80 ps after tk passed 90% of the
* supply at ff, 1.62 V and 85 C, while the gate still conducted a little.
XMh1n sbd sb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMh1p sbd sb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMh2n mi sbd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hold delay
XMh2p mi sbd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold delay
XMu1n m tkn mi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMu1p m tk mi VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMu2n mb m VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch
XMu2p mb m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
XMu3n mf mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, drives the slave
XMu3p mf mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, drives the slave
XMu4n m tk mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMu4p m tkn mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate
* slave, transparent while tk is high
XMv1n s tk mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input gate
XMv1p s tkn mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input gate
XMv2n1 sb s sbl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND with CHOP and not PD, series three
XMv2n2 sbl chi sbm VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND, series three
XMv2n3 sbm pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND, series three
XMv2p1 sb s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv2p2 sb chi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv2p3 sb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMv3n sf sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch
XMv3p sf sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
XMv4n s tkn sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feedback gate
XMv4p s tk sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedback gate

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
