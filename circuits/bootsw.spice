.subckt bootsw IN OUT CK CKB VDD VSS

* SWITCH
XMS IN G OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Ron under 500 ohm at ss_cold with the drawn wiring of int1

* BOOST CAPACITOR
* The boost is VDD times CB over CB plus the load on CP and G. A larger cap lifts G past the
* supply maximum above OUT at ff_hot, a smaller one leaves too little drive at ss_cold with the
* drawn wiring of int1.
XCB CP CN sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 ; about 0.27 pF against about 0.1 pF on CP and G in the drawn int1

* OFF PHASE
XMC CN XB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds CN while G starts to rise
XMP VDD G CP CP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges the cap, holds CP at VDD on the edges
XMK G VDD X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode keeps G-to-X under VDD
XMD X CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast gate discharge
XMU Z CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the top device off

* BOTTOM PLATE RELEASE
* CN is grounded while G is low and released only once G has risen, so it follows G on both edges
* instead of CKB. Released on CKB, CN floated while Z and G drew charge through the cap, dipped
* below ground and lifted CP above VDD, which put up to 2.09 V on XMU, XMP and XMT at ff_hot.
XMI XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls XB low once X rises
XMJ XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, X at VDD less a threshold still reads high

* ON PHASE
* G must rise slower than OUT settles. A fast rise onto a plate still at the other
* reference level put 2.1 V from gate to drain of XMS at ff_hot.
XMT G Z CP CP sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, slows the rise of G
XMB CN G IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cap bottom onto the input
XMY Z CK CN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the top device
XMZ Z G CN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; ties Z to the bottom plate once boosted

.ends bootsw
