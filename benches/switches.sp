Switch on-resistance over each switch's range

.param dv=1m ; the control section uses 1m as well

* SUPPLY AND LEVEL
Vdd vdd 0 {vdd}
Vlev lev 0 1.2

* TOP PLATES TO VCMI AND THE SUMMING NODE
Vdtop1 lev btop1 {dv}
XMtop1 btop1 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; int1 XMTCP
Vdtop2 lev btop2 {dv}
XMtop2 btop2 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; int2 XMTCP

* BOTTOM PLATES TO VREFP
Vdrefp1 lev brefp1 {dv}
XMrefp1 brefp1 0 lev vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; int1 XMRPP
Vdrefp2 lev brefp2 {dv}
XMrefp2 brefp2 0 lev vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; int2 XMRPP

* BOTTOM PLATES TO VREFN
Vdrefn1 lev brefn1 {dv}
XMrefn1 brefn1 vdd lev 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; int1 XMRPN
Vdrefn2 lev brefn2 {dv}
XMrefn2 brefn2 vdd lev 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; int2 XMRPN

* TRIM BOTTOM PLATES TO THE DIVIDER TAPS
Vdtrim lev btrim {dv}
XMtrim btrim 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trimdac XMP0A

* CMFB TRANSMISSION GATES
Vdcm1 lev bcm1 {dv}
XMcm1n bcm1 vdd lev 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ota1 XMS1N
XMcm1p bcm1 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ota1 XMS1P
Vdcm2 lev bcm2 {dv}
XMcm2n bcm2 vdd lev 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ota2 XMS1N
XMcm2p bcm2 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ota2 XMS1P

* PLAIN 1.8 V TRANSMISSION GATE
Vdtg lev btg {dv}
XMtgn btg vdd lev 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; comparison only
XMtgp btg 0 lev vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; comparison only

* BOOTSTRAPPED SWITCH
* Clocked like SI, with 2 pF on its output, and read late in the on phase. The wire loads are the
* largest that the extracted int1 puts on one bootstrapped switch (XSHORT), because they take the most
* from the boost.
Vlevb inb 0 0.9
Vdboot inb outb {dv}
Vck ckd 0 pulse(0 {vdd} 195.3n 1n 1n 189n 390.625n)
Vckb ckbd 0 pulse({vdd} 0 195.3n 1n 1n 189n 390.625n)
Rck ckd ck 100
Rckb ckbd ckb 100
Xboot inb outb ck ckb vdd 0 bootsw
CWP xboot.cp 0 42f
CWN xboot.cn 0 40f
CWG xboot.g 0 28f
Cboot outb 0 2p

.control
set num_threads=1
save lev i(vdtop1) i(vdtop2) i(vdrefp1) i(vdrefp2) i(vdrefn1) i(vdrefn2) i(vdtrim) i(vdcm1) i(vdcm2) i(vdtg)
dc Vlev 0.5 1.3 0.025
let k = 0
while k lt 33
  let mv = 500 + 25*k
  set kinds = ( top1 top2 refp1 refp2 refn1 refn2 trim cm1 cm2 tg )
  foreach kind $kinds
    let r = 1m/abs(i(vd{$kind})[k])
    echo "{$kind}_ron_$&mv = $&r"
  end
  let k = k + 1
end
destroy all

save i(vdboot)
let mv = 600
while mv le 1200
  let level = mv/1000
  alter vlevb dc = $&level
  tran 0.2n 386n
  let iboot = 0
  meas tran iboot avg i(vdboot) from=370n to=380n
  let r = 1m/abs(iboot)
  echo "bootsw_ron_$&mv = $&r"
  let mv = mv + 50
end
.endc

.end
