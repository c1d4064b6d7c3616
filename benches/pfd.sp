* ==============================================================================
* pfd.sp               PFD output widths, reset pulse and power
* ==============================================================================

* ---- supply ------------------------------------------------------------------
vsupply  source 0   {vdd}
vpower   source vdd 0

* ---- clocks ------------------------------------------------------------------
* REFD at 50 MHz, rising at 5 ns + 20 ns k. DIV lags REFD by 0, 50, 500 and
* -500 ps, two cycles each (k = 0..7), then 500 ps with EN low (k = 8, 9).
* Both come through 50 ohm with 100 ps edges.
vref     ref_clock 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
vdiv     div_clock 0 pwl(0 0
+ 4.95n 0    5.05n {vdd}   14.95n {vdd}  15.05n 0
+ 24.95n 0   25.05n {vdd}  34.95n {vdd}  35.05n 0
+ 45.00n 0   45.10n {vdd}  55.00n {vdd}  55.10n 0
+ 65.00n 0   65.10n {vdd}  75.00n {vdd}  75.10n 0
+ 85.45n 0   85.55n {vdd}  95.45n {vdd}  95.55n 0
+ 105.45n 0  105.55n {vdd} 115.45n {vdd} 115.55n 0
+ 124.45n 0  124.55n {vdd} 134.45n {vdd} 134.55n 0
+ 144.45n 0  144.55n {vdd} 154.45n {vdd} 154.55n 0
+ 165.45n 0  165.55n {vdd} 175.45n {vdd} 175.55n 0
+ 185.45n 0  185.55n {vdd} 195.45n {vdd} 195.55n 0)
rref     ref_clock refd 50
rdiv     div_clock div  50

* ---- enable ------------------------------------------------------------------
venable  enable 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
renable  enable en 1k

* ---- device under test -------------------------------------------------------
xpfd     vdd 0 refd div en pup pdn pfd

* ---- pump inputs -------------------------------------------------------------
* About 5 fF each, as a kit inverter gate
xupn     0 pup 0 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupp     vdd pup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn     0 pdn 0 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnp     vdd pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pup   pup 0 2f
cw_pdn   pdn 0 2f

.options method=trap
.control
tran 2p 200n 0 5p
meas tran supply_level avg v(vdd) from=1n to=2n > /dev/null
let half = 0.5 * supply_level
let full = 0.9 * supply_level

* ---- no lag (k = 1) ----------------------------------------------------------
* Both outputs must fire and reach the rail. The time each spends above 90% of
* VDD is the full-swing pulse that the pump's switches see.
meas tran up0_rise when v(pup)=$&half rise=1 td=24n > /dev/null
meas tran up0_fall when v(pup)=$&half fall=1 td=24n > /dev/null
meas tran dn0_rise when v(pdn)=$&half rise=1 td=24n > /dev/null
meas tran dn0_fall when v(pdn)=$&half fall=1 td=24n > /dev/null
meas tran up0_top  when v(pup)=$&full rise=1 td=24n > /dev/null
meas tran up0_end  when v(pup)=$&full fall=1 td=24n > /dev/null
meas tran dn0_top  when v(pdn)=$&full rise=1 td=24n > /dev/null
meas tran dn0_end  when v(pdn)=$&full fall=1 td=24n > /dev/null
if up0_top > 45n | dn0_top > 45n | up0_end < up0_top | dn0_end < dn0_top
  echo "Error: an output does not reach 90% of VDD with no lag"
  quit 1
end

* ---- lags of 50 ps (k = 3) and 500 ps (k = 5) --------------------------------
meas tran up50_rise  when v(pup)=$&half rise=1 td=64n  > /dev/null
meas tran up50_fall  when v(pup)=$&half fall=1 td=64n  > /dev/null
meas tran dn50_rise  when v(pdn)=$&half rise=1 td=64n  > /dev/null
meas tran dn50_fall  when v(pdn)=$&half fall=1 td=64n  > /dev/null
meas tran up500_rise when v(pup)=$&half rise=1 td=104n > /dev/null
meas tran up500_fall when v(pup)=$&half fall=1 td=104n > /dev/null

* ---- DIV ahead by 500 ps (k = 7) ---------------------------------------------
meas tran dn500_rise when v(pdn)=$&half rise=1 td=143n > /dev/null
meas tran dn500_fall when v(pdn)=$&half fall=1 td=143n > /dev/null

* ---- EN low (k = 8, 9) -------------------------------------------------------
meas tran up_off max v(pup) from=161n to=200n > /dev/null
meas tran dn_off max v(pdn) from=161n to=200n > /dev/null

* ---- power over k = 1..7 -----------------------------------------------------
let power = v(vdd) * i(vpower)
meas tran power_on avg power from=25n to=165n > /dev/null

let up_width_ps_0   = (up0_fall - up0_rise) * 1e12
let dn_width_ps_0   = (dn0_fall - dn0_rise) * 1e12
let up_width_ps_50  = (up50_fall - up50_rise) * 1e12
let dn_width_ps_50  = (dn50_fall - dn50_rise) * 1e12
let up_width_ps_500 = (up500_fall - up500_rise) * 1e12
let dn_width_ps_500 = (dn500_fall - dn500_rise) * 1e12
let net_ps_50       = up_width_ps_50 - dn_width_ps_50
let full_pulse_ps   = (up0_end - up0_top) * 1e12
if (dn0_end - dn0_top) * 1e12 < full_pulse_ps
  let full_pulse_ps = (dn0_end - dn0_top) * 1e12
end
let overlap_start = up0_rise
if dn0_rise > overlap_start
  let overlap_start = dn0_rise
end
let overlap_end = up0_fall
if dn0_fall < overlap_end
  let overlap_end = dn0_fall
end
let reset_ps = (overlap_end - overlap_start) * 1e12
let off_level_mv = up_off * 1e3
if dn_off > up_off
  let off_level_mv = dn_off * 1e3
end
let pfd_power_uw = power_on * 1e6

echo "full_pulse_ps = $&full_pulse_ps"
echo "reset_ps = $&reset_ps"
echo "up_width_ps_0 = $&up_width_ps_0"
echo "dn_width_ps_0 = $&dn_width_ps_0"
echo "up_width_ps_50 = $&up_width_ps_50"
echo "dn_width_ps_50 = $&dn_width_ps_50"
echo "net_ps_50 = $&net_ps_50"
echo "up_width_ps_500 = $&up_width_ps_500"
echo "dn_width_ps_500 = $&dn_width_ps_500"
echo "off_level_mv = $&off_level_mv"
echo "pfd_power_uw = $&pfd_power_uw"
.endc
.end
