* ==============================================================================
* dtc.sp                 dither delay: end steps, power and park
* ==============================================================================

* ---- supplies ------------------------------------------------------------------
* The detector and PFD on their own supply, so that vsup feeds the DTC alone.
vsup vdd 0 {vdd}
vload vload 0 {vdd}

* ---- reference, 50 MHz from 50 ohm -----------------------------------------------
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref 50

* ---- dither sign, toggled 1 ns after every reference rising edge ------------------
vsign sign_source 0 pulse(0 {vdd} 6n 100p 100p 19.9n 40n)
rsign sign_source dsign 1k

* ---- step code, the two end codes --------------------------------------------------
* Code 0 is measured on reference edges 1 (sign 1) and 2 (sign 0), and code 31 on
* edges 3 and 4, every bit changing together 1 ns after edge 2.
vdt0 dt0_source 0 pwl(0 0 46n 0 46.1n {vdd})
vdt1 dt1_source 0 pwl(0 0 46n 0 46.1n {vdd})
vdt2 dt2_source 0 pwl(0 0 46n 0 46.1n {vdd})
vdt3 dt3_source 0 pwl(0 0 46n 0 46.1n {vdd})
vdt4 dt4_source 0 pwl(0 0 46n 0 46.1n {vdd})
rdt0 dt0_source dt0 1k
rdt1 dt1_source dt1 1k
rdt2 dt2_source dt2 1k
rdt3 dt3_source dt3 1k
rdt4 dt4_source dt4 1k

* ---- enable, dropped after the last code to check the park state -----------------
ven en_source 0 pwl(0 {vdd} 117n {vdd} 117.1n 0)
ren en_source en 1k

* ---- device under test -------------------------------------------------------------
xdut vdd 0 ref en dsign dt0 dt1 dt2 dt3 dt4 refd dtc

* ---- detector and PFD on REFD, with their wire ---------------------------------------
* DIV rises 200 ps after each REF edge, near the REFD edge as in lock, from 50 ohm.
* The PFD is disabled, as in tracking.
vdiv div_source 0 pulse(0 {vdd} 5.2n 100p 100p 9.9n 20n)
rdiv div_source div 50
rpfden pfden 0 1k
xbbpd vload 0 refd div bup bdn bbpd
xpfd  vload 0 refd div pfden pup pdn pfd
cw_refd refd 0 8f
cw_div  div  0 8f
cw_bup  bup  0 4f
cw_bdn  bdn  0 4f
cw_pup  pup  0 4f
cw_pdn  pdn  0 4f

* ---- copies of the delay resistor and of one unit, for R*C at this corner ---------
* Same kit devices and sizes as xres and dtc_unit in the DTC, each on its own
* source so that neither enters the DTC's power.
vres_copy res_top 0 0.1
xres_copy res_top 0 0 sky130_fd_pr__res_high_po w=5.73 l=3.85
vunit_copy unit_top 0 dc 0 ac 1
xunit_copy unit_top vdd 0 dtc_unit

.control
* ---- R and C of the copies --------------------------------------------------------
op
let r_copy = v(res_top) / (-i(vres_copy))
ac lin 1 10meg 10meg
let c_copy = imag(-i(vunit_copy)) / (2 * pi * 10e6)

save v(ref) v(refd) v(vdd) i(vsup)
tran 10p 165n 0 10p
let r_dtc = op1.r_copy
let c_unit = ac1.c_copy

* ---- delays, 50% crossings of the rising edges ----------------------------------------
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
let period = 20e-9
let first = 5.05e-9
let codes = vector(2)
let codes[1] = 31
let delay_up = vector(2)
let delay_down = vector(2)
let slew = vector(4)
let droop = vector(4)
let place = 0
while place < 2
  * a failed measure must not leave the last code's value behind
  unlet delay_sign_1 delay_sign_0 slew_sign_1 slew_sign_0 high_min_1 high_min_0
  let start = first + 2 * place * period + 10e-9
  meas tran delay_sign_1 trig v(ref) val=$&half td=$&start rise=1 targ v(refd) val=$&half td=$&start rise=1
  meas tran slew_sign_1 trig v(refd) val=$&low td=$&start rise=1 targ v(refd) val=$&high td=$&start rise=1
  let start = start + period
  meas tran delay_sign_0 trig v(ref) val=$&half td=$&start rise=1 targ v(refd) val=$&half td=$&start rise=1
  meas tran slew_sign_0 trig v(refd) val=$&low td=$&start rise=1 targ v(refd) val=$&high td=$&start rise=1
  * the window opens after the slowest REFD rise (0.54 ns) and before DSIGN moves
  let settle = first + (2 * place + 1) * period + 0.8e-9
  let finish = settle + 8.7e-9
  meas tran high_min_1 min v(refd) from=$&settle to=$&finish
  let settle = settle + period
  let finish = finish + period
  meas tran high_min_0 min v(refd) from=$&settle to=$&finish
  let droop[2 * place] = v(vdd)[0] - high_min_1
  let droop[2 * place + 1] = v(vdd)[0] - high_min_0
  let delay_up[place] = delay_sign_1
  let delay_down[place] = delay_sign_0
  let slew[2 * place] = slew_sign_1
  let slew[2 * place + 1] = slew_sign_0
  let place = place + 1
end

* ---- dither step, half the difference of the two delays ------------------------------
let dt = (delay_up - delay_down) / 2 * 1e12
let dt_min = dt[0]
let dt_max = dt[1]
echo "dt_min_ps = $&dt_min"
echo "dt_max_ps = $&dt_max"

* ---- mean step and the part of it that is not R*C ---------------------------------------
* u is the mean step between the end codes. rho is u / (R * C_unit) from the
* copies. rho_tt is its value from this testbench at tt, 27 C and 1.8 V (signoff
* sim signoff/leajit.toml dtc --corner tt --at temp=27, schematic), so rho_rel is
* 1 there.
let u = (dt_max - dt_min) / 31
echo "u_ps = $&u"
let rho_tt = 0.74138
let r_ohm = r_dtc
let c_ff = c_unit * 1e15
let rho = u * 1e-12 / (r_dtc * c_unit)
let rho_rel = rho / rho_tt
echo "r_dtc_ohm = $&r_ohm"
echo "c_unit_ff = $&c_ff"
echo "rho = $&rho"
echo "rho_rel = $&rho_rel"

* ---- mean delay and output edge ------------------------------------------------------
let d0 = mean(delay_up + delay_down) / 2 * 1e12
let slew_max = vecmax(slew) * 1e12
echo "d0_ps = $&d0"
echo "refd_rise_ps = $&slew_max"

* ---- REFD held high across the sign and code change ------------------------------------
let droop_mv = vecmax(droop) * 1e3
echo "refd_droop_mv = $&droop_mv"

* ---- power over four whole cycles, both codes and signs --------------------------------
let power = -v(vdd) * i(vsup)
meas tran power_avg avg power from=24n to=104n
let power_uw = power_avg * 1e6
echo "dtc_power_uw = $&power_uw"

* ---- park state: EN low after the last code -----------------------------------------
meas tran parked_max max v(refd) from=120n to=165n
meas tran parked_current avg i(vsup) from=147n to=154n
let parked_mv = parked_max * 1e3
let parked_na = abs(parked_current) * 1e9
echo "parked_refd_mv = $&parked_mv"
echo "parked_current_na = $&parked_na"
.endc

.end
