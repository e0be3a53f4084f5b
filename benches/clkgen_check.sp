Clock generator non-overlap, early-phase lead, chopper phases and power-down

.param period=390.625n

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vdc vdd vddc 0
Vdq vdd vddq 0
Vclk clks 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 500
Vshort shorts 0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd})
Rshort shorts short 1k

* MODES
* CHOP rises in phase 2, after CHOP low has reset the toggle, and PD rises in phase 2 near the end.
Vchop chops 0 pwl(0 0 {1.25*period} 0 {1.25*period+1n} {vdd})
Rchop chops chop 1k
Vpd pds 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
Rpd pds pd 1k

* QUANTIZER INPUT
* The input changes sign every cycle, so D toggles and FD and FN take turns.
Vdiff diff 0 pulse(-20m 20m {1.25*period} 1n 1n {period-1n} {2*period})
Bp outp 0 v={vcm}+v(diff)/2
Bn outn 0 v={vcm}-v(diff)/2
Rop outp inp 3k
Ron outn inn 3k
Chp inp 0 2p
Chn inn 0 2p

* DEVICES UNDER TEST
Xq inp inn clkq d db vddq 0 quant
Xc clk d db short chop pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkq si sib ss ssb fd fdb fn fnb c1 c1b c2 c2b vddc 0 clkgen

* LOADS
Cp1e p1e 0 0.3p
Cp1eb p1eb 0 0.3p
Cp2e p2e 0 0.3p
Cp2eb p2eb 0 0.3p
Cp1 p1 0 0.2p
Cp1b p1b 0 0.2p
Cp2 p2 0 0.2p
Cp2b p2b 0 0.2p
Csi si 0 0.15p
Csib sib 0 0.15p
Css ss 0 0.15p
Cssb ssb 0 0.15p
Cfd fd 0 0.15p
Cfdb fdb 0 0.15p
Cfn fn 0 0.15p
Cfnb fnb 0 0.15p
Cclkq clkq 0 10f
Cc1 c1 0 0.1p
Cc2 c2 0 0.1p
Cc1b c1b 0 0.7p
Cc2b c2b 0 0.7p
Cd d 0 10f
Cdb db 0 10f

.ic v(d)=0 v(db)={vdd}

.tran 0.1n {5.8*period}
.save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(si) v(sib) v(ss) v(ssb) v(fd) v(fdb) v(fn) v(fnb) v(d) v(db) v(clkq) v(c1) v(c1b) v(c2) v(c2b) i(vdc) i(vdq)
+ v(xc.tk) v(xc.mi)

.control
set num_threads=1
run
let half = vecmax(v(vdd))/2
let period = 390.625e-9

* EDGES AFTER EACH CLOCK EDGE
* Phase 1 ends at 2 and 3 periods (SI, then SS), phase 2 at 2.5 and 3.5 (FD, then FN).
* Each time starts at a value that spoils the figure, because a failed meas leaves it as it was.
foreach edge 2 2.5 3 3.5
  if $edge = 2
    set offfall = ( p1 p1e si p1b p1eb sib )
    set onrise = ( p2 p2e fd p2b p2eb fdb )
  end
  if $edge = 2.5
    set offfall = ( p2 p2e fd p2b p2eb fdb )
    set onrise = ( p1 p1e ss p1b p1eb ssb )
  end
  if $edge = 3
    set offfall = ( p1 p1e ss p1b p1eb ssb )
    set onrise = ( p2 p2e fn p2b p2eb fnb )
  end
  if $edge = 3.5
    set offfall = ( p2 p2e fn p2b p2eb fnb )
    set onrise = ( p1 p1e ss p1b p1eb ssb )
  end
  let window = $edge*period - 10e-9
  let count = 0
  let lastoff = 0
  let firston = 1
  foreach s $offfall
    let t = 1
    if count < 3
      meas tran t when v($s)=$&half fall=1 td=$&window
    else
      meas tran t when v($s)=$&half rise=1 td=$&window
    end
    if count = 0
      let late = t
    end
    if count = 1
      let early = t
    end
    if count = 3
      let lateb = t
    end
    if count = 4
      let earlyb = t
    end
    if t > lastoff
      let lastoff = t
    end
    let count = count + 1
  end
  let count = 0
  foreach s $onrise
    let t = -1
    if count < 3
      meas tran t when v($s)=$&half rise=1 td=$&window
    else
      meas tran t when v($s)=$&half fall=1 td=$&window
    end
    if t < firston
      let firston = t
    end
    let count = count + 1
  end
  let gap = (firston - lastoff)*1e9
  let lead = (late - early)*1e9
  let leadb = (lateb - earlyb)*1e9
  echo "nonoverlap_ns = $&gap"
  echo "lead_ns = $&lead"
  echo "lead_ns = $&leadb"
end

* CHOPPER PHASES AT THE START OF PHASE 1
* The chopper lines toggle at 1.5, 2.5 and 3.5 periods. At 2.5 C2 turns off and C1 on, at 3.5
* the other way. Gaps are taken between half-supply crossings of the lines.
foreach edge 2.5 3.5
  if $edge = 2.5
    set off = ( c2 c2b )
    set on = ( c1 c1b )
  end
  if $edge = 3.5
    set off = ( c1 c1b )
    set on = ( c2 c2b )
  end
  let window = $edge*period - 10e-9
  let lastoff = 0
  let firston = 1
  foreach s $off $on
    let t = -1
    meas tran t when v($s)=$&half cross=1 td=$&window
    if t < 0
      echo "error: chopper line $s did not toggle"
      quit 1
    end
  end
  foreach s $off
    meas tran t when v($s)=$&half cross=1 td=$&window
    if t > lastoff
      let lastoff = t
    end
  end
  foreach s $on
    meas tran t when v($s)=$&half cross=1 td=$&window
    if t < firston
      let firston = t
    end
  end
  let tp2 = 1
  let tp1e = -1
  meas tran tp2 when v(p2)=$&half fall=1 td=$&window
  meas tran tp1e when v(p1e)=$&half rise=1 td=$&window
  if tp2 > 0.5 | tp1e < 0
    echo "error: a phase edge around the chopper toggle did not run"
    quit 1
  end
  let gap = (firston - lastoff)*1e9
  let after = (lastoff - tp2)*1e9
  let ahead = (tp1e - firston)*1e9
  echo "chop_nonoverlap_ns = $&gap"
  echo "chop_after_p2_ns = $&after"
  echo "chop_before_p1e_ns = $&ahead"

  * Toggle hold: the slave's new state reaches the master's input after its gate has closed,
  * taken from tk at 90% of the supply to the master's input at half supply.
  let ttk = 1
  let tmi = -1
  let tkhigh = 1.8*half
  meas tran ttk when v(xc.tk)=$&tkhigh rise=1 td=$&window
  meas tran tmi when v(xc.mi)=$&half cross=1 td=$&window
  if ttk > 0.5 | tmi < 0
    echo "error: the toggle's clock or its master input did not switch"
    quit 1
  end
  let hold = (tmi - ttk)*1e9
  echo "toggle_hold_ns = $&hold"
end

* POWER-DOWN
* From half a period after PD rises, every phase must stay low and every complement high.
let pdstart = 4.75*period
let pdstop = 5.8*period
let pdhigh = 0
foreach s p1 p1e p2 p2e si ss fd fn clkq
  meas tran vmax max v($s) from=$&pdstart to=$&pdstop
  if vmax > pdhigh
    let pdhigh = vmax
  end
end
let pdlow = 10
foreach s p1b p1eb p2b p2eb sib ssb fdb fnb
  meas tran vmin min v($s) from=$&pdstart to=$&pdstop
  if vmin < pdlow
    let pdlow = vmin
  end
end
meas tran ipd avg i(vdc) from=$&pdstart to=$&pdstop
let pd_ua = ipd*1e6
echo "pd_phase_max_v = $&pdhigh"
echo "pd_complement_min_v = $&pdlow"
echo "clkgen_pd_ua = $&pd_ua"

* SUPPLY CURRENT OVER TWO CYCLES, CHOP HIGH
let start = 1.5*period
let stop = 3.5*period
meas tran iclk avg i(vdc) from=$&start to=$&stop
meas tran iquant avg i(vdq) from=$&start to=$&stop
let clkgen_ua = iclk*1e6
let quant_ua = iquant*1e6
echo "clkgen_ua = $&clkgen_ua"
echo "quant_ua = $&quant_ua"
.endc

.end
