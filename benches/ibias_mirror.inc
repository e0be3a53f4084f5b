* BIAS CURRENT SOURCE
* The chip's bias generator as a PMOS mirror: the output device draws IBIAS from the measured
* supply, so idd counts it, and the reference leg sits on a bench-only copy of that supply.
* Once the IBIAS pin opens, the output rises to its rail and carries no current.
.subckt ibias_mirror IOUT VDD
EREF vref 0 VDD 0 1
IREF gate 0 {ibias}
XMR gate gate vref vref sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference leg
XMO IOUT gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output, 1:1
.ends ibias_mirror
