Bootstrapped switch settling and device stress

* SUPPLY AND CLOCKS
Vdd vdd 0 {vdd}
Vck ckd 0 pulse(0 {vdd} 195.3n 1n 1n 189n 390.625n)
Vckb ckbd 0 pulse({vdd} 0 195.3n 1n 1n 189n 390.625n)
Rck ckd ck 100
Rckb ckbd ckb 100

* INPUT STEPS BETWEEN SAMPLES
Vin ind 0 pwl(0 0.6 400n 0.6 401n 1.2 790n 1.2 791n 0.6 1180n 0.6 1181n 1.2)
Rin ind in 50

* SAMPLING CAPACITOR
Xdut in out ck ckb vdd 0 bootsw
* wires inside the switch, as int2 carries them
CWP xdut.cp 0 3f
CWN xdut.cn 0 12f
CWG xdut.g 0 2f
Cs out 0 2p

.control
set num_threads=1
tran 0.025n 1660n

* settling 150 ns after the switch closes on each step
meas tran vup find v(out) at=1518n
meas tran vdown find v(out) at=1127n
let up = abs(vup - 1.2)/0.6*100
let down = abs(vdown - 0.6)/0.6*100
echo settle_pct = $&up
echo settle_pct = $&down

* boosted gate over the input, late in the on phase
let boost = v(xdut.g) - v(in)
meas tran boost_v avg boost from=1500n to=1540n
echo boost_v = $&boost_v

* worst terminal-to-terminal voltage per device
define pair(u1,u2) (u1+u2+abs(u1-u2))/2
define top(u1,u2,u3) vecmax(pair(pair(abs(u1),abs(u2)),abs(u3)))
let g = v(xdut.g)
let cp = v(xdut.cp)
let cn = v(xdut.cn)
let x = v(xdut.x)
let z = v(xdut.z)
let xb = v(xdut.xb)
let vmax_ms = top(g - v(out), g - v(in), v(in) - v(out))
echo vmax_ms = $&vmax_ms
let vmax_mc = top(xb - 0, xb - cn, cn - 0)
echo vmax_mc = $&vmax_mc
let vmax_mp = top(g - cp, g - v(vdd), v(vdd) - cp)
echo vmax_mp = $&vmax_mp
let vmax_mk = top(v(vdd) - x, v(vdd) - g, g - x)
echo vmax_mk = $&vmax_mk
let vmax_md = top(v(ckb) - 0, v(ckb) - x, x - 0)
echo vmax_md = $&vmax_md
let vmax_mu = top(v(ck) - v(vdd), v(ck) - z, z - v(vdd))
echo vmax_mu = $&vmax_mu
let vmax_mt = top(z - cp, z - g, g - cp)
echo vmax_mt = $&vmax_mt
let vmax_mb = top(g - v(in), g - cn, cn - v(in))
echo vmax_mb = $&vmax_mb
let vmax_my = top(v(ck) - cn, v(ck) - z, z - cn)
echo vmax_my = $&vmax_my
let vmax_mz = top(g - cn, g - z, z - cn)
echo vmax_mz = $&vmax_mz
let vmax_mi = top(x - 0, x - xb, xb - 0)
echo vmax_mi = $&vmax_mi
let vmax_mj = top(x - v(vdd), x - xb, xb - v(vdd))
echo vmax_mj = $&vmax_mj
let vmax_cb = vecmax(abs(cp - cn))
echo vmax_cb = $&vmax_cb

* LIMIT
* 1.98 V, the top of the supply range, plus 0.1 V for edges
let limit = 2.08
let over = 0
foreach device ms mc mp mk md mu mt mb my mz mi mj cb
  if vmax_$device gt limit
    let over = over + 1
    echo "error: $device over $&limit V"
  end
end
echo stress_over = $&over

* junctions and the well of the boosted devices, against the substrate
let vg = vecmax(g)
let vcp = vecmax(cp)
echo gate_max_v = $&vg
echo well_max_v = $&vcp

* supply current of the switch alone
meas tran idd avg i(vdd) from=390.625n to=1562.5n
let idd_ua = -idd*1e6
echo idd_ua = $&idd_ua

* TIME ABOVE THE SUPPLY MAXIMUM
* For each device and each clock edge, from 90 ns before the edge to 100 ns after, the time during
* which the device sees more than 1.98 V, the top of the supply range. The threshold sits 5 mV
* higher, because a device across the supply reads a few tenths of a mV above it. The 25 ps step
* resolves the edges, where a 0.1 ns step read up to 0.2 ns more. linearize opens a new plot, so
* this comes last.
linearize v(xdut.g) v(xdut.cp) v(xdut.cn) v(xdut.x) v(xdut.z) v(xdut.xb) v(ck) v(ckb) v(vdd) v(in) v(out)
define wider(u1,u2) (u1+u2+abs(u1-u2))/2
define across(u1,u2,u3) wider(wider(abs(u1),abs(u2)),abs(u3))
let g = v(xdut.g)
let cp = v(xdut.cp)
let cn = v(xdut.cn)
let x = v(xdut.x)
let z = v(xdut.z)
let xb = v(xdut.xb)
let step = time[1] - time[0]
let w_ms = across(g - v(out), g - v(in), v(in) - v(out))
let w_mc = across(xb, xb - cn, cn)
let w_mp = across(g - cp, g - v(vdd), v(vdd) - cp)
let w_mk = across(v(vdd) - x, v(vdd) - g, g - x)
let w_md = across(v(ckb), v(ckb) - x, x)
let w_mu = across(v(ck) - v(vdd), v(ck) - z, z - v(vdd))
let w_mt = across(z - cp, z - g, g - cp)
let w_mb = across(g - v(in), g - cn, cn - v(in))
let w_my = across(v(ck) - cn, v(ck) - z, z - cn)
let w_mz = across(g - cn, g - z, z - cn)
let w_mi = across(x, x - xb, xb)
let w_mj = across(x - v(vdd), x - xb, xb - v(vdd))
let w_cb = abs(cp - cn)
foreach device ms mc mp mk md mu mt mb my mz mi mj cb
  let above = w_$device gt 1.985
  let k = 0
  while k lt 4
    foreach start 195.3n 385.3n
      let edge = $start + k*390.625n
      let inside = (time ge edge - 90n) * (time lt edge + 100n)
      let edge_ns = mean(above*inside)*length(above)*step*1e9
      echo over_edge_ns = $&edge_ns
    end
    let k = k + 1
  end
end
.endc

.end
