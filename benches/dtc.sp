* ==============================================================================
* dtc.sp                 dither delay: steps, linearity, power and park
* ==============================================================================

* ---- supply --------------------------------------------------------------------
vsup vdd 0 {vdd}

* ---- reference, 50 MHz from 50 ohm -----------------------------------------------
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref 50

* ---- dither sign, toggled 1 ns after every reference rising edge ------------------
vsign sign_source 0 pulse(0 {vdd} 6n 100p 100p 19.9n 40n)
rsign sign_source dsign 1k

* ---- step code, one code every two reference cycles -------------------------------
* Code c changes 1 ns after reference edge 2c, together with the sign, and is
* measured on edges 2c+1 (sign 1) and 2c+2 (sign 0).
vdt0 dt0_source 0 pulse(0 {vdd} 46n 100p 100p 39.9n 80n)
vdt1 dt1_source 0 pulse(0 {vdd} 86n 100p 100p 79.9n 160n)
vdt2 dt2_source 0 pulse(0 {vdd} 166n 100p 100p 159.9n 320n)
vdt3 dt3_source 0 pulse(0 {vdd} 326n 100p 100p 319.9n 640n)
vdt4 dt4_source 0 pulse(0 {vdd} 646n 100p 100p 639.9n 1280n)
rdt0 dt0_source dt0 1k
rdt1 dt1_source dt1 1k
rdt2 dt2_source dt2 1k
rdt3 dt3_source dt3 1k
rdt4 dt4_source dt4 1k

* ---- enable, dropped after the last code to check the park state -----------------
ven en_source 0 pwl(0 {vdd} 1297n {vdd} 1297.1n 0)
ren en_source en 1k

* ---- device under test -------------------------------------------------------------
xdut vdd 0 ref en dsign dt0 dt1 dt2 dt3 dt4 refd dtc

* ---- detector and PFD inputs with their wire ----------------------------------------
* Kit devices of the next stages' input sizes stand in for the bbpd and pfd: the
* detector's two input inverters and a PFD flip-flop clock inverter.
xload_bbpd_an bbpd_a refd 0   0   sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16  as=1.16  pd=8.58 ps=8.58
xload_bbpd_ap bbpd_a refd vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xload_bbpd_bn bbpd_b refd 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xload_bbpd_bp bbpd_b refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_pfd_n   pfd_a  refd 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xload_pfd_p   pfd_a  refd vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
cw_refd refd 0 3f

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
tran 10p 1345n 0 10p
let r_dtc = op1.r_copy
let c_unit = ac1.c_copy

* ---- delays, 50% crossings of the rising edges ----------------------------------------
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
let period = 20e-9
let first = 5.05e-9
let delay_up = vector(32)
let delay_down = vector(32)
let slew = vector(64)
let droop = vector(64)
let code = 0
while code < 32
  * a failed measure must not leave the last code's value behind
  unlet delay_sign_1 delay_sign_0 slew_sign_1 slew_sign_0 high_min_1 high_min_0
  let start = first + 2 * code * period + 10e-9
  meas tran delay_sign_1 trig v(ref) val=$&half td=$&start rise=1 targ v(refd) val=$&half td=$&start rise=1
  meas tran slew_sign_1 trig v(refd) val=$&low td=$&start rise=1 targ v(refd) val=$&high td=$&start rise=1
  let start = start + period
  meas tran delay_sign_0 trig v(ref) val=$&half td=$&start rise=1 targ v(refd) val=$&half td=$&start rise=1
  meas tran slew_sign_0 trig v(refd) val=$&low td=$&start rise=1 targ v(refd) val=$&high td=$&start rise=1
  * the window opens after the slowest REFD rise (0.54 ns) and before DSIGN moves
  let settle = first + (2 * code + 1) * period + 0.8e-9
  let finish = settle + 8.7e-9
  meas tran high_min_1 min v(refd) from=$&settle to=$&finish
  let settle = settle + period
  let finish = finish + period
  meas tran high_min_0 min v(refd) from=$&settle to=$&finish
  let droop[2 * code] = v(vdd)[0] - high_min_1
  let droop[2 * code + 1] = v(vdd)[0] - high_min_0
  let delay_up[code] = delay_sign_1
  let delay_down[code] = delay_sign_0
  let slew[2 * code] = slew_sign_1
  let slew[2 * code + 1] = slew_sign_0
  let code = code + 1
end

* ---- dither step, half the difference of the two delays ------------------------------
let dt = (delay_up - delay_down) / 2 * 1e12
let code = 0
while code < 32
  let value = dt[code]
  if code < 10
    set tag = "0$&code"
  else
    set tag = "$&code"
  end
  echo "dt_{$tag}_ps = $&value"
  let code = code + 1
end
let dt_min = dt[0]
let dt_max = dt[31]
echo "dt_min_ps = $&dt_min"
echo "dt_max_ps = $&dt_max"

* ---- step linearity -----------------------------------------------------------------
* The unit step u is the mean step. step_err_ps is taken against the nominal
* 2.0 ps, dnl_ps against u. The 10 ps time step scatters single steps by up to
* 0.3 ps (2 ps steps hold them within 0.01 ps), so both read high.
let step = dt[1,31] - dt[0,30]
let u = (dt_max - dt_min) / 31
let step_err = vecmax(abs(step - 2.0))
let dnl = vecmax(abs(step - u))
echo "u_ps = $&u"
echo "step_err_ps = $&step_err"
echo "dnl_ps = $&dnl"

* ---- part of the step that is not R*C ------------------------------------------------
* rho is u / (R * C_unit) from the copies. rho_tt is its value from this testbench
* at tt, 27 C and 1.8 V (signoff sim signoff/leajit.toml dtc --corner tt --at
* temp=27, schematic), so rho_rel is 1 there.
let rho_tt = 0.739386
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

* ---- power over 63 whole cycles, every code and sign ---------------------------------
let power = -v(vdd) * i(vsup)
meas tran power_avg avg power from=24n to=1284n
let power_uw = power_avg * 1e6
echo "dtc_power_uw = $&power_uw"

* ---- park state: EN low after the last code -----------------------------------------
meas tran parked_max max v(refd) from=1300n to=1345n
meas tran parked_current avg i(vsup) from=1327n to=1334n
let parked_mv = parked_max * 1e3
let parked_na = abs(parked_current) * 1e9
echo "parked_refd_mv = $&parked_mv"
echo "parked_current_na = $&parked_na"
.endc

.end
