.subckt bootsw IN OUT CK CKB VDD VSS

* SWITCH
XMS IN G OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Ron near 300 ohm with VDD of drive

* BOOST CAPACITOR
XCB CP CN sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; 1.6 pF, eight times the wiring and gate load on CP and G in the drawn int1

* OFF PHASE
XMC CN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow on purpose, lets G fall first
XMP VDD G CP CP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges the cap within the phase
XMK G VDD X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode keeps G-to-X under VDD
XMD X CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast gate discharge
XMU Z CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the top device off

* ON PHASE
* G must rise slower than OUT settles. A fast rise onto a plate still at the other
* reference level put 2.1 V from gate to drain of XMS at ff_hot.
XMT G Z CP CP sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so G rises in about 3 ns
XMB CN G IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cap bottom onto the input
XMY Z CK CN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the top device
XMZ Z G CN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; ties Z to the bottom plate once boosted

.ends bootsw
