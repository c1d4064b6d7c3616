* ==============================================================================
* bbpd.sp              bbpd decision offset with the loop's edges
* ==============================================================================

* ---- timing ------------------------------------------------------------------
* CK runs at 800 MHz from t = 0 and RSTB is released at 0.8 ns, so the divider
* sends its first DIV edge after the CK edge at 11.875 ns at every corner. Each
* run moves the REF edge so that REFD lands at the chosen spacing from it.
.param edge    = 100p
.param tck     = 1.25n
.param release = 0.8n
.param tprobe  = 11.7n
.param sign    = 0

* ---- supplies ----------------------------------------------------------------
vdd   vdd   0 {vdd}
vlog  vlog  0 {vdd}

* ---- clocks and reset, 50 ohm ------------------------------------------------
vref  refs  0 pulse(0 {vdd} {tprobe-edge/2} {edge} {edge} {10n-edge} 20n)
rref  refs  ref 50
vck   cks   0 pulse(0 {vdd} {tck/2-edge/2} {edge} {edge} {tck/2-edge} {tck})
rck   cks   ck 50
vrst  rsts  0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst  rsts  rstb 1k

* ---- static controls, 1 kohm -------------------------------------------------
* DTC enabled at the mid code 16 with the sign held, divider at the corner's
* modulus, PFD disabled and pump in tracking as in lock.
ren   vlog  en    1k
vsign signs 0 {sign*vdd}
rsign signs dsign 1k
rdt0  dt0   0     1k
rdt1  dt1   0     1k
rdt2  dt2   0     1k
rdt3  dt3   0     1k
rdt4  vlog  dt4   1k
vn0   n0s   0 {vdd*(ndiv - 2*floor(ndiv/2))}
vn1   n1s   0 {vdd*(floor(ndiv/2) - 2*floor(ndiv/4))}
vn2   n2s   0 {vdd*(floor(ndiv/4) - 2*floor(ndiv/8))}
vn3   n3s   0 {vdd*(floor(ndiv/8) - 2*floor(ndiv/16))}
vn4   n4s   0 {vdd*floor(ndiv/16)}
rn0   n0s   n0    1k
rn1   n1s   n1    1k
rn2   n2s   n2    1k
rn3   n3s   n3    1k
rn4   n4s   n4    1k
rpfd  pfden 0     1k
racq  acq   0     1k
rc0   c0    0     1k
rc1   c1    0     1k
rc2   c2    0     1k
rc3   c3    0     1k
rc4   c4    0     1k
rc5   vlog  c5    1k
rc6   c6    0     1k
rc7   c7    0     1k
rc8   c8    0     1k

* ---- pump outputs ------------------------------------------------------------
* The pump is here only as the detector's load, so ISC is grounded and it
* carries no current. Its filter nodes sit at mid-supply through 1 kohm.
vfilt filt  0 {vdd/2}
rvc   filt  vctrl 1k
rvi   filt  vint  1k
rvp   filt  vprop 1k

* ---- blocks ------------------------------------------------------------------
xdtc  vdd 0 ref en dsign dt0 dt1 dt2 dt3 dt4 refd dtc
xdiv  vdd 0 ck rstb n0 n1 n2 n3 n4 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 div div
xdut  vdd 0 refd div bup bdn bbpd
xpfd  vdd 0 refd div pfden pup pdn pfd
xcp   vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 0 vctrl vint vprop cp

* ---- wire loads between blocks, as at the top level --------------------------
cw_ref  ref  0 6f
cw_ck   ck   0 6f
cw_refd refd 0 8f
cw_div  div  0 8f
cw_bup  bup  0 4f
cw_bdn  bdn  0 4f
cw_pup  pup  0 4f
cw_pdn  pdn  0 4f

* ---- latch preset ------------------------------------------------------------
.ic v(bup)=0 v(bdn)={vdd}

* ---- fine time steps ---------------------------------------------------------
* Breakpoints every 10 ps from 11.6 to 13 ns hold the steps short from the CK
* edge that clocks DIV out, through both edges, to the latch. The divider's
* count before it runs on the default steps. Without them the pin spacing read
* 4 ps off a 1 ps step run, and with them within 0.03 ps.
vgrid grid  0 pwl(0 0 11.6n 0
+ 11.61n 0 11.62n 0 11.63n 0 11.64n 0 11.65n 0 11.66n 0 11.67n 0 11.68n 0 11.69n 0 11.70n 0
+ 11.71n 0 11.72n 0 11.73n 0 11.74n 0 11.75n 0 11.76n 0 11.77n 0 11.78n 0 11.79n 0 11.80n 0
+ 11.81n 0 11.82n 0 11.83n 0 11.84n 0 11.85n 0 11.86n 0 11.87n 0 11.88n 0 11.89n 0 11.90n 0
+ 11.91n 0 11.92n 0 11.93n 0 11.94n 0 11.95n 0 11.96n 0 11.97n 0 11.98n 0 11.99n 0 12.00n 0
+ 12.01n 0 12.02n 0 12.03n 0 12.04n 0 12.05n 0 12.06n 0 12.07n 0 12.08n 0 12.09n 0 12.10n 0
+ 12.11n 0 12.12n 0 12.13n 0 12.14n 0 12.15n 0 12.16n 0 12.17n 0 12.18n 0 12.19n 0 12.20n 0
+ 12.21n 0 12.22n 0 12.23n 0 12.24n 0 12.25n 0 12.26n 0 12.27n 0 12.28n 0 12.29n 0 12.30n 0
+ 12.31n 0 12.32n 0 12.33n 0 12.34n 0 12.35n 0 12.36n 0 12.37n 0 12.38n 0 12.39n 0 12.40n 0
+ 12.41n 0 12.42n 0 12.43n 0 12.44n 0 12.45n 0 12.46n 0 12.47n 0 12.48n 0 12.49n 0 12.50n 0
+ 12.51n 0 12.52n 0 12.53n 0 12.54n 0 12.55n 0 12.56n 0 12.57n 0 12.58n 0 12.59n 0 12.60n 0
+ 12.61n 0 12.62n 0 12.63n 0 12.64n 0 12.65n 0 12.66n 0 12.67n 0 12.68n 0 12.69n 0 12.70n 0
+ 12.71n 0 12.72n 0 12.73n 0 12.74n 0 12.75n 0 12.76n 0 12.77n 0 12.78n 0 12.79n 0 12.80n 0
+ 12.81n 0 12.82n 0 12.83n 0 12.84n 0 12.85n 0 12.86n 0 12.87n 0 12.88n 0 12.89n 0 12.90n 0
+ 12.91n 0 12.92n 0 12.93n 0 12.94n 0 12.95n 0 12.96n 0 12.97n 0 12.98n 0 12.99n 0 13.00n 0)
rgrid grid  0 1meg

.options klu

.control
* ---- search ------------------------------------------------------------------
* Spacing is t(DIV) - t(REFD) at the detector's pins at mid-swing, so BUP
* (REFD first) is the decision above the offset. The loop settles at the
* spacing where the decision flips, since its up and down decisions balance
* there, and the loop bench reads its phase error at the same pins and level.
* A probe run with REFD far ahead of DIV gives both edge times and the DTC's
* delay from the REF source. The search then starts at zero spacing and steps
* 3, 3, 6, 12 ps and on until the decision flips, and halves a bracket until
* the two nearest opposite decisions are at most 4 ps apart with a usable
* latch sample, or 0.5 ps apart.
set num_threads=1
setplot const
let vsup = @vdd[dc]
let half = vsup/2
let edge = 100e-12
let maxruns = 12
let offsets = 17
let spacing = vector(12)
let decision = vector(12)
let dlatch = vector(204)
let lo = -1
let hi = -1
let pick = -1
let step = 3
let target = 0
let tdiv0 = 0
let dsource = 0
let run = 0
let done = 0
let refd_edge_ps = 0
let div_edge_ps = 0
while done = 0
  if run = 0
    let td = 11.7e-9 - edge/2
  else
    let td = tdiv0 - target*1e-12 - dsource - edge/2
  end
  alter @vref[pulse] = [ 0 $&vsup $&td 100p 100p 9.9n 20n ]
  tran 2p 15n 0 100p

  * edge times at the pins
  let tdiv = -1
  let trefd = -1
  let tref = -1
  let d20 = -1
  let d80 = -1
  let r20 = -1
  let r80 = -1
  meas tran tdiv  when v(div)=$&half rise=1 > /dev/null
  meas tran trefd when v(refd)=$&half rise=1 > /dev/null
  meas tran tref  when v(ref)=$&half rise=1 > /dev/null
  let low = 0.2*vsup
  let high = 0.8*vsup
  meas tran d20 when v(div)=$&low rise=1 > /dev/null
  meas tran d80 when v(div)=$&high rise=1 > /dev/null
  meas tran r20 when v(refd)=$&low rise=1 > /dev/null
  meas tran r80 when v(refd)=$&high rise=1 > /dev/null
  if tdiv < 11.95e-9 | tdiv > 12.95e-9 | tref < 11.6e-9 | d20 < 0 | r20 < 0 | d80 < 0 | r80 < 0
    echo "Error: run $&run: edges outside the fine-step window (DIV at $&tdiv s, REF at $&tref s)"
    quit 1
  end

  * decision 2 ns after DIV, and the latch nodes as it regenerates
  let last = length(v(bup)) - 1
  let up = v(bup)[last]/vsup
  let dn = v(bdn)[last]/vsup
  let dsample = vector(17)
  let index = 0
  while index < offsets
    let tsample = tdiv + 100e-12 + index*25e-12
    let vsp = -9
    let vsn = -9
    meas tran vsp find v(xdut.sp) at=$&tsample > /dev/null
    meas tran vsn find v(xdut.sn) at=$&tsample > /dev/null
    if vsp < -1 | vsn < -1
      echo "Error: run $&run: latch nodes not read at $&tsample s"
      quit 1
    end
    let dsample[index] = vsp - vsn
    let index = index + 1
  end
  set tdivv = "$&tdiv"
  set trefdv = "$&trefd"
  set upv = "$&up"
  set dnv = "$&dn"
  set divedgev = "$&d80 - $&d20"
  set refdedgev = "$&r80 - $&r20"
  let sample = dsample[0]
  set d0 = "$&sample"
  let sample = dsample[1]
  set d1 = "$&sample"
  let sample = dsample[2]
  set d2 = "$&sample"
  let sample = dsample[3]
  set d3 = "$&sample"
  let sample = dsample[4]
  set d4 = "$&sample"
  let sample = dsample[5]
  set d5 = "$&sample"
  let sample = dsample[6]
  set d6 = "$&sample"
  let sample = dsample[7]
  set d7 = "$&sample"
  let sample = dsample[8]
  set d8 = "$&sample"
  let sample = dsample[9]
  set d9 = "$&sample"
  let sample = dsample[10]
  set d10 = "$&sample"
  let sample = dsample[11]
  set d11 = "$&sample"
  let sample = dsample[12]
  set d12 = "$&sample"
  let sample = dsample[13]
  set d13 = "$&sample"
  let sample = dsample[14]
  set d14 = "$&sample"
  let sample = dsample[15]
  set d15 = "$&sample"
  let sample = dsample[16]
  set d16 = "$&sample"
  setplot const
  destroy all
  let up = $upv
  let dn = $dnv
  let verdict = -1
  if up > 0.8 & dn < 0.2
    let verdict = 1
  end
  if up < 0.2 & dn > 0.8
    let verdict = 0
  end
  if verdict < 0
    echo "Error: run $&run: outputs unresolved 2 ns after DIV (BUP $&up, BDN $&dn of VDD)"
    quit 1
  end
  let s = ($tdivv - $trefdv)*1e12
  let refd_edge_ps = ($refdedgev)*1e12
  let div_edge_ps = ($divedgev)*1e12
  let base = run*offsets
  let dlatch[base] = $d0
  let dlatch[base + 1] = $d1
  let dlatch[base + 2] = $d2
  let dlatch[base + 3] = $d3
  let dlatch[base + 4] = $d4
  let dlatch[base + 5] = $d5
  let dlatch[base + 6] = $d6
  let dlatch[base + 7] = $d7
  let dlatch[base + 8] = $d8
  let dlatch[base + 9] = $d9
  let dlatch[base + 10] = $d10
  let dlatch[base + 11] = $d11
  let dlatch[base + 12] = $d12
  let dlatch[base + 13] = $d13
  let dlatch[base + 14] = $d14
  let dlatch[base + 15] = $d15
  let dlatch[base + 16] = $d16
  let spacing[run] = s
  let decision[run] = verdict
  echo "run $&run: spacing $&s ps, decision $&verdict (1 = BUP)"

  * the probe fixes the timing, and must decide BUP
  if run = 0
    if verdict = 0
      echo "Error: BDN set with REFD $&s ps ahead of DIV"
      quit 1
    end
    let tdiv0 = $tdivv
    let dsource = $trefdv - td - edge/2
  end

  * bracket from the nearest opposite decisions
  if run > 0 & verdict = 1
    if hi < 0
      let hi = run
    else
      if s < spacing[hi]
        let hi = run
      end
    end
  end
  if run > 0 & verdict = 0
    if lo < 0
      let lo = run
    else
      if s > spacing[lo]
        let lo = run
      end
    end
  end

  * next spacing
  if run > 0 & hi >= 0 & lo < 0
    let target = spacing[hi] - step
    if run > 1
      let step = 2*step
    end
  end
  if run > 0 & lo >= 0 & hi < 0
    let target = spacing[lo] + step
    if run > 1
      let step = 2*step
    end
  end
  if lo >= 0 & hi >= 0
    let width = spacing[hi] - spacing[lo]
    let pick = -1
    if width <= 4
      let index = 0
      while index < offsets
        let dlo = dlatch[lo*offsets + index]
        let dhi = dlatch[hi*offsets + index]
        if abs(dlo) <= 0.25*vsup & abs(dhi) <= 0.25*vsup & dlo > dhi
          let pick = index
        end
        let index = index + 1
      end
    end
    if pick >= 0 | width <= 0.5
      let done = 1
    else
      let target = (spacing[lo] + spacing[hi])/2
    end
  end
  let run = run + 1
  if done = 0 & (run >= maxruns | abs(target) > 100)
    echo "Error: no decision flip found within 100 ps in $&run runs"
    quit 1
  end
end

* ---- offset ------------------------------------------------------------------
* The latch difference sp - sn grows from the input difference, so while both
* runs are small-signal it is linear in the spacing and crosses zero where the
* decision flips. The latest sample with both within a quarter of VDD is used,
* and the result is held inside the bracket that the decisions give. Early in
* the evaluation sp - sn can swing against the final decision, so a pair with
* no usable sample is narrowed to 0.5 ps and its middle taken instead.
if pick >= 0
  let dlo = dlatch[lo*offsets + pick]
  let dhi = dlatch[hi*offsets + pick]
  let offset_ps = spacing[lo] + (spacing[hi] - spacing[lo])*dlo/(dlo - dhi)
  if offset_ps > spacing[hi]
    let offset_ps = spacing[hi]
  end
  if offset_ps < spacing[lo]
    let offset_ps = spacing[lo]
  end
else
  let offset_ps = (spacing[lo] + spacing[hi])/2
end
let bracket_ps = spacing[hi] - spacing[lo]
let runs = run
print offset_ps
print bracket_ps
print runs
print refd_edge_ps
print div_edge_ps
.endc
.end
