Clock generator non-overlap, early-phase lead, chopper counter and phases, and power-down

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
* CHOP stays low over the first four phase 1 starts and rises in phase 2, so the counter's first
* edge is the phase 1 at 4.5 periods and the toggles come at 35.5, 67.5, 99.5 and 131.5. PD rises
* in phase 2 after the fourth toggle.
Vchop chops 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
Rchop chops chop 1k
Vpd pds 0 pwl(0 0 {132.25*period} 0 {132.25*period+1n} {vdd})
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

.save v(vdd) v(clk) v(chop) v(pd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(si) v(sib) v(ss) v(ssb)
+ v(fd) v(fdb) v(fn) v(fnb) v(d) v(db) v(clkq) v(c1) v(c1b) v(c2) v(c2b) i(vdc) i(vdq)
+ v(xc.tk) v(xc.cnt2ck) v(xc.cnt3ck) v(xc.cnt4ck) v(xc.cnt5ck) v(xc.tck)
+ v(xc.cnt1mi) v(xc.cnt2mi) v(xc.cnt3mi) v(xc.cnt4mi) v(xc.cnt5mi) v(xc.mi)

.control
set num_threads=1
let period = 390.625e-9

* PHASE EDGES
* A short run with a 0.1 ns step limit, because the phases' slow edges need it: a 1 ns limit
* moved a non-overlap by 0.7 ns (this bench at ff_hot, schematic).
tran 0.1n 1.5u
let half = vecmax(v(vdd))/2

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

* CHOPPER COUNTER
* The long run takes a 10 ns step limit, which halves its time. The chopper lines and the
* latches switch fast enough that no figure below moved by more than 30 ps against a 1 ns limit
* (this bench at tt, schematic).
tran 10n 52.25u
let half = vecmax(v(vdd))/2
let tchop = 4.25*period
let tpd = 132.25*period
let tstop = 52.25e-6

* Count the crossings of C1 and C2 in a window, from the saved points.
let npoint = length(time)
let last = npoint - 1
let before = npoint - 2
let tnext = time[1,$&last]
let flip1 = abs((v(c1)[1,$&last] gt half) - (v(c1)[0,$&before] gt half))
let flip2 = abs((v(c2)[1,$&last] gt half) - (v(c2)[0,$&before] gt half))
let flips = flip1 + flip2

* C1 and C2 must stay put while CHOP is low over four phase 1 starts, and from half a period
* after PD rises.
let inside = (tnext gt 0.25*period) * (tnext lt tchop)
let toggles = mean(flips*inside)*length(flips)/2
echo "chop_low_toggles = $&toggles"
let pdstart = tpd + 0.5*period
let inside = (tnext gt pdstart) * (tnext lt tstop)
let toggles = mean(flips*inside)*length(flips)/2
echo "pd_toggles = $&toggles"

* The first four toggles after CHOP rises: C1 falls, rises, falls and rises.
let tclk = 1
meas tran tclk when v(clk)=$&half rise=1 td=$&tchop
let tfall1 = 1
let trise1 = 1
let tfall2 = 1
let trise2 = 1
meas tran tfall1 when v(c1)=$&half fall=1 td=$&tchop
meas tran trise1 when v(c1)=$&half rise=1 td=$&tchop
meas tran tfall2 when v(c1)=$&half fall=2 td=$&tchop
meas tran trise2 when v(c1)=$&half rise=2 td=$&tchop
let ttoggle = vector(4)
let ttoggle[0] = tfall1
let ttoggle[1] = trise1
let ttoggle[2] = tfall2
let ttoggle[3] = trise2
if tclk > tpd | vecmax(ttoggle) > tpd
  echo "error: the clock or a chopper toggle did not run before PD rose"
  quit 1
end
let cycle = floor((tfall1 - tclk)/period) + 1
echo "first_toggle_cycle = $&cycle"
let cycles = floor((trise1 - tfall1)/period + 0.5)
echo "toggle_cycles = $&cycles"
let cycles = floor((tfall2 - trise1)/period + 0.5)
echo "toggle_cycles = $&cycles"
let cycles = floor((trise2 - tfall2)/period + 0.5)
echo "toggle_cycles = $&cycles"

* Each toggle against the phases around it, within 30 ns after a phase 1 start. Gaps are taken
* between half-supply crossings of the lines.
foreach k 0 1 2 3
  let ttog = ttoggle[$k]
  let ahead = ttog - tclk
  let window = tclk + floor(ahead/period)*period - 10e-9
  let late = window + 40e-9
  if ahead < 0 | ttog > late
    echo "error: a chopper toggle fell outside the start of phase 1"
    quit 1
  end
  if $k = 0 | $k = 2
    set off = ( c1 c1b )
    set on = ( c2 c2b )
  else
    set off = ( c2 c2b )
    set on = ( c1 c1b )
  end
  let lastoff = 0
  let firston = 1
  foreach s $off $on
    let t = -1
    meas tran t when v($s)=$&half cross=1 td=$&window
    if t < 0 | t > late
      echo "error: chopper line $s did not toggle with the others"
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
  if tp2 > late | tp1e < 0
    echo "error: a phase edge around the chopper toggle did not run"
    quit 1
  end
  let gap = (firston - lastoff)*1e9
  let after = (lastoff - tp2)*1e9
  let early = (tp1e - firston)*1e9
  echo "chop_nonoverlap_ns = $&gap"
  echo "chop_after_p2_ns = $&after"
  echo "chop_before_p1e_ns = $&early"
end

* HOLD OF EACH STAGE
* The slave's new state must reach the master's input after the master's gate has closed, taken
* from the stage's clock at 90% of the supply to the master's input at half supply. Stage n is
* clocked at every 2^(n-1)th phase 1 start after CHOP rises and the toggle at every 32nd. Each
* stage is taken at two edges, one of each direction, and the toggle at all four.
let tkhigh = 1.8*half
foreach stage 1 2 3 4 5 6
  if $stage = 1
    set clock = xc.tk
    set input = xc.cnt1mi
    set edges = ( 1 2 )
  end
  if $stage = 2
    set clock = xc.cnt2ck
    set input = xc.cnt2mi
    set edges = ( 2 4 )
  end
  if $stage = 3
    set clock = xc.cnt3ck
    set input = xc.cnt3mi
    set edges = ( 4 8 )
  end
  if $stage = 4
    set clock = xc.cnt4ck
    set input = xc.cnt4mi
    set edges = ( 8 16 )
  end
  if $stage = 5
    set clock = xc.cnt5ck
    set input = xc.cnt5mi
    set edges = ( 16 32 )
  end
  if $stage = 6
    set clock = xc.tck
    set input = xc.mi
    set edges = ( 32 64 96 128 )
  end
  foreach edge $edges
    let window = tclk + ($edge - 1)*period - 10e-9
    let late = window + 40e-9
    let tck = 1
    let tmi = 1
    meas tran tck when v($clock)=$&tkhigh rise=1 td=$&window
    meas tran tmi when v($input)=$&half cross=1 td=$&window
    if tck > late | tmi > late
      echo "error: stage $stage's clock or its master input did not switch at edge $edge"
      quit 1
    end
    let hold = (tmi - tck)*1e9
    echo "toggle_hold_ns = $&hold"
  end
end

* POWER-DOWN
* From half a period after PD rises, every phase must stay low and every complement high.
let pdhigh = 0
foreach s p1 p1e p2 p2e si ss fd fn clkq
  let vmax = 10
  meas tran vmax max v($s) from=$&pdstart to=$&tstop
  if vmax > pdhigh
    let pdhigh = vmax
  end
end
let pdlow = 10
foreach s p1b p1eb p2b p2eb sib ssb fdb fnb
  let vmin = -10
  meas tran vmin min v($s) from=$&pdstart to=$&tstop
  if vmin < pdlow
    let pdlow = vmin
  end
end
let ipd = 1
meas tran ipd avg i(vdc) from=$&pdstart to=$&tstop
let pd_ua = ipd*1e6
echo "pd_phase_max_v = $&pdhigh"
echo "pd_complement_min_v = $&pdlow"
echo "clkgen_pd_ua = $&pd_ua"

* SUPPLY CURRENT OVER A CHOPPER PERIOD
let start = tfall1 - 0.5*period
let stop = start + 64*period
let iclk = 1
let iquant = 1
meas tran iclk avg i(vdc) from=$&start to=$&stop
meas tran iquant avg i(vdq) from=$&start to=$&stop
let clkgen_ua = iclk*1e6
let quant_ua = iquant*1e6
echo "clkgen_ua = $&clkgen_ua"
echo "quant_ua = $&quant_ua"
.endc

.end
