* ==============================================================================
* capture.sp           dither sign to captured decision pairing
* ==============================================================================

* ---- timing ------------------------------------------------------------------
* REF rises at t0 + n*period. DSIGN is the Q of a kit flop clocked by REF, so
* DSIGN(n) follows edge n by the flop's delay and moves REFD edge n+1. The
* pattern on the flop's D input (first and second level, alternating) changes
* in the middle of each cycle.
.param period = 20n
.param t0     = 2n
.param edge   = 100p
.param delay  = 0
.param first  = 1
.param second = 0

* ---- supplies ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vlogic vlogic 0 {vdd}

* ---- reference and divider clocks, 50 ohm ------------------------------------
vref  refs  0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {period/2-edge} {period})
vdiv  divs  0 pulse(0 {vdd} {t0+delay*1e-12-edge/2} {edge} {edge} {period/2-edge} {period})
rref  refs  ref 50
rdiv  divs  div 50

* ---- static codes, 1 kohm ----------------------------------------------------
rdt0  vlogic dt0 1k
rdt1  vlogic dt1 1k
rdt2  vlogic dt2 1k
rdt3  vlogic dt3 1k
rdt4  vlogic dt4 1k
ren   vlogic en  1k
rpfd  pfden  0   1k

* ---- dither sign from a REF-clocked flop -------------------------------------
vpat  pats  0 pulse({first*vdd} {second*vdd} {t0+period/2+0.5n} {edge} {edge} {period-edge} {2*period})
rpat  pats  pat 50
xsign ref pat 0 0 vlogic vlogic dsign sky130_fd_sc_hd__dfxtp_1

* ---- blocks ------------------------------------------------------------------
xdtc  vdd 0 ref en dsign dt0 dt1 dt2 dt3 dt4 refd dtc
xbbpd vdd 0 refd div bup bdn bbpd
xpfd  vdd 0 refd div pfden pup pdn pfd

* ---- wire loads between blocks, as at the top level --------------------------
cw_refd refd 0 8f
cw_div  div  0 8f
cw_bup  bup  0 4f
cw_bdn  bdn  0 4f

* ---- pump inputs and capture flop --------------------------------------------
xup   bup 0 0 vlogic vlogic upb sky130_fd_sc_hd__inv_2
xdn   bdn 0 0 vlogic vlogic dnb sky130_fd_sc_hd__inv_2
xrefn ref 0 0 vlogic vlogic refn sky130_fd_sc_hd__inv_1
xcap  refn bup 0 0 vlogic vlogic captured sky130_fd_sc_hd__dfxtp_1

.options method=trap klu
.control
* ---- REFD delay for each sign ------------------------------------------------
* Two cycles with the sign held, then the REFD edge after REF edge 1 is timed.
let side = 0
let rise1 = 0
let rise0 = 0
while side < 2
  if side = 0
    alterparam first = 1
    alterparam second = 1
  else
    alterparam first = 0
    alterparam second = 0
  end
  reset
  tran 5p 25n 0 25p
  let half = v(vdd)[0]/2
  let tref = -1
  let trefd = -1
  meas tran tref  when v(ref)=$&half rise=2 > /dev/null
  meas tran trefd when v(refd)=$&half rise=2 > /dev/null
  set trefv = "$&tref"
  set trefdv = "$&trefd"
  setplot const
  let tref = $trefv
  let trefd = $trefdv
  if tref < 0 | trefd < tref
    echo "Error: no REFD edge after REF edge 1 with the sign held at $&side"
    quit 1
  end
  if side = 0
    let rise1 = trefd - tref
  else
    let rise0 = trefd - tref
  end
  let side = side + 1
end
let d0 = (rise1 + rise0)/2*1e12
let dither = (rise1 - rise0)/2*1e12
if dither < 1
  echo "Error: DSIGN high does not delay REFD (dither $&dither ps)"
  quit 1
end
let high_ps = rise1*1e12
let low_ps = rise0*1e12
echo "REFD delay $&high_ps ps with DSIGN high and $&low_ps ps with DSIGN low"

* ---- 21 cycles with the sign alternating -------------------------------------
* DIV rises at the undithered REFD edge. Cycle n+1 pairs the decision captured
* on REF falling edge n+1 with DSIGN(n), read in the middle of cycle n. DSIGN = 1
* delays REFD, so DIV comes first and the captured BUP must be 0. The read times
* follow t0 = 2 ns and period = 20 ns.
alterparam delay = $&d0
alterparam first = 1
alterparam second = 0
reset
tran 5p 418n 0 25p
let half = v(vdd)[0]/2
let errors = 0
let cycle = 1
while cycle <= 20
  let tsign = 2e-9 + (cycle - 1)*20e-9 + 5e-9
  let tcap = 2e-9 + cycle*20e-9 + 15e-9
  let dsv = -1
  let capv = -1
  meas tran dsv find v(dsign) at=$&tsign > /dev/null
  meas tran capv find v(captured) at=$&tcap > /dev/null
  if dsv < -0.5 | capv < -0.5
    echo "Error: no DSIGN or capture sample in cycle $&cycle"
    quit 1
  end
  let expect = 1
  if dsv > half
    let expect = 0
  end
  let good = 0
  if expect = 1 & capv > 1.6*half
    let good = 1
  end
  if expect = 0 & capv < 0.4*half
    let good = 1
  end
  if good = 0
    let errors = errors + 1
    echo "cycle $&cycle: DSIGN(n) $&dsv V, captured $&capv V"
  end
  let cycle = cycle + 1
end
set errorsv = "$&errors"
setplot const
let sign_errors = $errorsv
let cycles = 20
let refd_delay_ps = d0
let dt_ps = dither
print sign_errors
print cycles
print dt_ps
print refd_delay_ps
.endc
.end
