* ==============================================================================
* bbpd.sp              bbpd decision offset, resolution and power
* ==============================================================================

* ---- stimulus ----------------------------------------------------------------
* Three DIV edges a period apart, DIV high for half a period and REFD for rhigh.
* REFD edge k comes its spacing (t_DIV - t_REFD, in ps) before DIV edge k. The
* first pair presets the latch and the second is the one under test.
.param period  = 3n
.param t0      = 0.5n
.param edge    = 100p
.param preset  = -400
.param spacing = 0
.param third   = 0
.param t1      = {t0 + period}
.param t2      = {t0 + 2*period}
.param high    = {period/2}
.param rhigh   = 1n
.param r0      = {t0 - preset*1e-12}
.param r1      = {t1 - spacing*1e-12}
.param r2      = {t2 - third*1e-12}

* ---- supplies ----------------------------------------------------------------
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---- sources, 50 ohm ---------------------------------------------------------
vdiv  divs  0 pwl(0 0
+                 {t0-edge/2} 0      {t0+edge/2} {vdd}  {t0+high-edge/2} {vdd}  {t0+high+edge/2} 0
+                 {t1-edge/2} 0      {t1+edge/2} {vdd}  {t1+high-edge/2} {vdd}  {t1+high+edge/2} 0
+                 {t2-edge/2} 0      {t2+edge/2} {vdd}  {t2+high-edge/2} {vdd}  {t2+high+edge/2} 0)
vrefd refds 0 pwl(0 0
+                 {r0-edge/2} 0      {r0+edge/2} {vdd}  {r0+rhigh-edge/2} {vdd}  {r0+rhigh+edge/2} 0
+                 {r1-edge/2} 0      {r1+edge/2} {vdd}  {r1+rhigh-edge/2} {vdd}  {r1+rhigh+edge/2} 0
+                 {r2-edge/2} 0      {r2+edge/2} {vdd}  {r2+rhigh-edge/2} {vdd}  {r2+rhigh+edge/2} 0)
rdiv  divs  div  50
rrefd refds refd 50

* ---- detector and pump inputs ------------------------------------------------
xdut vdd 0 refd div bup bdn bbpd
xup  bup 0 0 vload vload upb sky130_fd_sc_hd__inv_2
xdn  bdn 0 0 vload vload dnb sky130_fd_sc_hd__inv_2

.control
* ---- decision at one spacing -------------------------------------------------
* Each run presets the latch to BDN and reads both outputs 2 ns after the edge
* under test. Outputs that are not complementary full swing by then stop the
* bench, and so do bracket ends that decide the wrong way.
setplot const
let lo = -80
let hi = 80
let step = -2
while step < 14
  if step = -2
    let mid = lo
  end
  if step = -1
    let mid = hi
  end
  if step >= 0
    let mid = (lo + hi)/2
  end
  alterparam spacing = $&mid
  reset
  tran 1p 5.5n 0 2p
  let last = length(v(bup)) - 1
  let up = v(bup)[last]/v(vdd)[last]
  let dn = v(bdn)[last]/v(vdd)[last]
  set upv = "$&up"
  set dnv = "$&dn"
  setplot const
  destroy all
  let up = $upv
  let dn = $dnv
  let decision = -1
  if up > 0.8 & dn < 0.2
    let decision = 1
  end
  if up < 0.2 & dn > 0.8
    let decision = 0
  end
  if decision < 0
    echo "Error: outputs unresolved 2 ns after DIV at spacing $&mid ps (BUP $&up, BDN $&dn of VDD)"
    quit 1
  end
  if step = -2 & decision = 1
    echo "Error: BUP set with DIV 80 ps ahead of REFD"
    quit 1
  end
  if step = -1 & decision = 0
    echo "Error: BDN set with REFD 80 ps ahead of DIV"
    quit 1
  end
  if step >= 0 & decision = 1
    let hi = mid
  end
  if step >= 0 & decision = 0
    let lo = mid
  end
  let step = step + 1
end
let offset = (lo + hi)/2

* ---- resolution 0.1 ps either side of the threshold --------------------------
* The latch is preset to the opposite decision, so each run has an output edge,
* and the later of the two output crossings counts.
let worst = 0
let side = 0
while side < 2
  let test = offset + 0.1
  let pre = -400
  if side = 1
    let test = offset - 0.1
    let pre = 400
  end
  alterparam spacing = $&test
  alterparam preset = $&pre
  reset
  tran 1p 5.5n 0 2p
  let half = v(vdd)[0]/2
  let tdiv = -1
  let tup = -1
  let tdn = -1
  meas tran tdiv when v(div)=$&half rise=2 > /dev/null
  meas tran tup  when v(bup)=$&half cross=last > /dev/null
  meas tran tdn  when v(bdn)=$&half cross=last > /dev/null
  let late = tup
  if tdn > tup
    let late = tdn
  end
  let early = tup
  if tdn < tup
    let early = tdn
  end
  set tdivv = "$&tdiv"
  set earlyv = "$&early"
  set latev = "$&late"
  setplot const
  destroy all
  let tdiv = $tdivv
  let early = $earlyv
  let late = $latev
  if tdiv < 0 | early < tdiv
    echo "Error: the latch kept its preset at spacing $&test ps, 0.1 ps from the threshold"
    quit 1
  end
  if late - tdiv > worst
    let worst = late - tdiv
  end
  let side = side + 1
end

* ---- power at 50 MHz ---------------------------------------------------------
* REFD alternates 10 ps ahead of and behind DIV, so the latch toggles every
* cycle. The average covers the second and third cycles.
alterparam period = 20n
alterparam rhigh = 10n
alterparam preset = 10
alterparam spacing = -10
alterparam third = 10
reset
tran 2p 61n 0 10p
let idd = 1
meas tran idd avg i(vdd) from=20.3n to=60.3n > /dev/null
let power = -idd*v(vdd)[0]*1e6
set powerv = "$&power"
setplot const
destroy all
let bbpd_power_uw = $powerv
if bbpd_power_uw <= 0
  echo "Error: supply current average failed"
  quit 1
end

let offset_ps = offset
let resolve_ns = worst*1e9
print offset_ps
print resolve_ns
print bbpd_power_uw
.endc
.end
