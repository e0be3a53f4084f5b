* Switch on-resistance over each switch's range

.param dv=1m

* SUPPLY AND LEVEL
Vdd vdd 0 {vdd}
Vlev lev 0 1.2

* CS1 PLATES TO 1.2 V, PMOS LVT
Vdpcs1 lev bpcs1 {dv}
XMpcs1 bpcs1 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CS2 PLATES TO 1.2 V, PMOS LVT
Vdpcs2 lev bpcs2 {dv}
XMpcs2 bpcs2 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOTTOM PLATES TO VREFN
Vdncs1 lev bncs1 {dv}
XMncs1 bncs1 vdd lev 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vdncs2 lev bncs2 {dv}
XMncs2 bncs2 vdd lev 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM BOTTOM PLATES
Vdptrim lev bptrim {dv}
XMptrim bptrim 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB TRANSMISSION GATE
Vdtgcm lev btgcm {dv}
XMtgcmn btgcm vdd lev 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgcmp btgcm 0 lev vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PLAIN TRANSMISSION GATE
Vdtg18 lev btg18 {dv}
XMtg18n btg18 vdd lev 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtg18p btg18 0 lev vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOTSTRAPPED SWITCH
Vlevb inb 0 0.9
Vdboot inb outb {dv}
Vck ckd 0 pulse(0 {vdd} 195n 1n 1n 189n 390.625n)
Vckb ckbd 0 pulse({vdd} 0 195n 1n 1n 189n 390.625n)
Rck ckd ck 100
Rckb ckbd ckb 100
Xboot inb outb ck ckb vdd 0 bootsw

.control
set num_threads=1
save lev i(vdpcs1) i(vdpcs2) i(vdncs1) i(vdncs2) i(vdptrim) i(vdtgcm) i(vdtg18)
dc Vlev 0.5 1.3 0.05
foreach mv 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300
  let k = ($mv - 500)/50
  let r = 1m/abs(i(vdpcs1)[k])
  echo pcs1_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdpcs2)[k])
  echo pcs2_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdncs1)[k])
  echo ncs1_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdncs2)[k])
  echo ncs2_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdptrim)[k])
  echo ptrim_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdtgcm)[k])
  echo tgcm_ron_{$mv}mv = $&r
  let r = 1m/abs(i(vdtg18)[k])
  echo tg18_ron_{$mv}mv = $&r
end
destroy all

* late in the on phase, after the boost has settled
save i(vdboot)
foreach mv 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200
  let level = $mv/1000
  alter vlevb dc = $&level
  tran 0.2n 386n
  meas tran iboot avg i(vdboot) from=370n to=380n
  let r = 1m/abs(iboot)
  echo bootsw_ron_{$mv}mv = $&r
end
.endc

.end
