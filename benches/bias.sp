* ==============================================================================
* bias.sp              bias start-up, IREF and ISC copies, levels and power
* ==============================================================================

* ---- supply and enable -------------------------------------------------------
* VDD ramps from 0 to vdd in 1 us through 10 ohm. EN follows the ramp through
* 1 kohm, drops at 5 us and rises again at 7 us.
vsupply  supply 0      pwl(0 0 100n 0 1.1u {vdd})
rsupply  supply source 10
vpower   source vdd    0
venable  enable 0      pwl(0 0 100n 0 1.1u {vdd} 5u {vdd} 5.0001u 0 7u 0 7.0001u {vdd})
renable  enable en     1k

* ---- reference clock ---------------------------------------------------------
* 50 MHz through 50 ohm with 100 ps edges, running from the start. It stops low
* from 9 us to 10 us, so the restart after a lost REF is judged too.
vclock   clock  0      pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vgate    gate   0      pwl(0 1 9u 1 9.0001u 0 10u 0 10.0001u 1)
bref     refs   0      v = v(clock) * v(gate)
rref     refs   ref    50
cw_ref   ref    0      5f

* ---- device under test -------------------------------------------------------
xbias vdd 0 en ref iref isc vmid vlo vhi bias

* ---- IREF load ---------------------------------------------------------------
* One W=4 L=2 copy measured through vcopy, and three more gates, as the ring
* and the pump load the line
vdrain   drain 0    0.9
vcopy    drain copy 0
xcopy    copy iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_iref  iref 0 10f

* ---- ISC load ----------------------------------------------------------------
* The pump's mirror: one W=4 L=2 copy, and two W=1 L=2 tail gates. The copy's
* current is read across rsccopy, because the current of an ideal source rings
* from step to step under trap integration.
rsccopy  drain sccopy 1k
xsccopy  sccopy isc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscload1 0      isc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscload2 0      isc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_isc   isc 0 10f

* ---- C_SC at this corner -----------------------------------------------------
* The same 53 plates on a 0.1 V/us ramp, so C_SC = i / 1e5
vplate   plate 0 pwl(0 0 12u 1.2)
xcsc00 plate 0 bias_csc_unit
xcsc01 plate 0 bias_csc_unit
xcsc02 plate 0 bias_csc_unit
xcsc03 plate 0 bias_csc_unit
xcsc04 plate 0 bias_csc_unit
xcsc05 plate 0 bias_csc_unit
xcsc06 plate 0 bias_csc_unit
xcsc07 plate 0 bias_csc_unit
xcsc08 plate 0 bias_csc_unit
xcsc09 plate 0 bias_csc_unit
xcsc10 plate 0 bias_csc_unit
xcsc11 plate 0 bias_csc_unit
xcsc12 plate 0 bias_csc_unit
xcsc13 plate 0 bias_csc_unit
xcsc14 plate 0 bias_csc_unit
xcsc15 plate 0 bias_csc_unit
xcsc16 plate 0 bias_csc_unit
xcsc17 plate 0 bias_csc_unit
xcsc18 plate 0 bias_csc_unit
xcsc19 plate 0 bias_csc_unit
xcsc20 plate 0 bias_csc_unit
xcsc21 plate 0 bias_csc_unit
xcsc22 plate 0 bias_csc_unit
xcsc23 plate 0 bias_csc_unit
xcsc24 plate 0 bias_csc_unit
xcsc25 plate 0 bias_csc_unit
xcsc26 plate 0 bias_csc_unit
xcsc27 plate 0 bias_csc_unit
xcsc28 plate 0 bias_csc_unit
xcsc29 plate 0 bias_csc_unit
xcsc30 plate 0 bias_csc_unit
xcsc31 plate 0 bias_csc_unit
xcsc32 plate 0 bias_csc_unit
xcsc33 plate 0 bias_csc_unit
xcsc34 plate 0 bias_csc_unit
xcsc35 plate 0 bias_csc_unit
xcsc36 plate 0 bias_csc_unit
xcsc37 plate 0 bias_csc_unit
xcsc38 plate 0 bias_csc_unit
xcsc39 plate 0 bias_csc_unit
xcsc40 plate 0 bias_csc_unit
xcsc41 plate 0 bias_csc_unit
xcsc42 plate 0 bias_csc_unit
xcsc43 plate 0 bias_csc_unit
xcsc44 plate 0 bias_csc_unit
xcsc45 plate 0 bias_csc_unit
xcsc46 plate 0 bias_csc_unit
xcsc47 plate 0 bias_csc_unit
xcsc48 plate 0 bias_csc_unit
xcsc49 plate 0 bias_csc_unit
xcsc50 plate 0 bias_csc_unit
xcsc51 plate 0 bias_csc_unit
xcsc52 plate 0 bias_csc_unit

* ---- level load --------------------------------------------------------------
* The loop filter, released. A 25 uA test load is drawn from VMID from 11.5 us
* to 12.7 us and pushed into it from 12.7 us to 13.9 us.
xlf      vctrl vint vprop 0 vmid vlo vhi preset psel lf
rpreset  preset 0 1k
rpsel    psel   0 1k
itest    vmid   0 pwl(0 0 11.5u 0 11.501u 25u 12.7u 25u 12.701u -25u 13.9u -25u 13.901u 0)

.options method=trap klu
.control
tran 0.5n 14u

* ---- settled values ----------------------------------------------------------
let isccopy = (v(drain) - v(sccopy)) / 1k
meas tran iref_end avg i(vcopy)   from=4.4u  to=4.9u > /dev/null
meas tran iref_off avg i(vcopy)   from=6.5u  to=6.9u > /dev/null
meas tran isc_end  avg isccopy from=4.4u  to=4.9u > /dev/null
meas tran isc_off  avg isccopy from=6.5u  to=6.9u > /dev/null
meas tran isc_en   avg isccopy from=8.5u  to=8.9u > /dev/null
meas tran vsc_end  avg v(xbias.vsc) from=4.4u to=4.9u > /dev/null
meas tran vsc_en   avg v(xbias.vsc) from=8.5u to=8.9u > /dev/null
meas tran vdd_end  avg v(vdd)     from=4.4u  to=4.9u > /dev/null
meas tran vmid_end avg v(vmid)    from=4.4u  to=4.9u > /dev/null
meas tran vlo_end  avg v(vlo)     from=4.4u  to=4.9u > /dev/null
meas tran vhi_end  avg v(vhi)     from=4.4u  to=4.9u > /dev/null
meas tran vmid_off avg v(vmid)    from=6.5u  to=6.9u > /dev/null
let power = v(vdd) * i(vpower)
meas tran power_end avg power     from=4.4u  to=4.9u > /dev/null
meas tran power_off avg power     from=6.5u  to=6.9u > /dev/null

* ---- C_SC and the expected line ----------------------------------------------
* The line carries 0.671 of the plate's average current (the bias block's
* fixed mirror ratio)
meas tran plate_i  avg i(vplate)  from=1u    to=11u > /dev/null
let c_sc     = -plate_i / 1e5
let expect   = 0.671 * c_sc * vsc_end * 50e6
let expect_en = 0.671 * c_sc * vsc_en * 50e6
let err_end  = 100 * (isc_end / expect - 1)
let err_en   = 100 * (isc_en / expect_en - 1)
let isc_err  = err_end
if abs(err_en) > abs(err_end)
  let isc_err = err_en
end

* ---- ripple: the last ten REF cycles before EN falls ---------------------------
* Peak to peak of 1 ns averages, which keeps the REF harmonics and drops the
* step-to-step ringing of trap integration
let isc_max = isc_end
let isc_min = isc_end
let k = 0
while k < 200
  let t1 = 4.7e-6 + k * 1e-9
  let t2 = t1 + 1e-9
  meas tran slice avg isccopy from=$&t1 to=$&t2 > /dev/null
  if slice > isc_max
    let isc_max = slice
  end
  if slice < isc_min
    let isc_min = slice
  end
  let k = k + 1
end
let ripple = 100 * (isc_max - isc_min) / isc_end

* ---- VMID load steps ----------------------------------------------------------
meas tran vmid_rest   avg v(vmid) from=11.3u to=11.5u > /dev/null
meas tran vmid_source avg v(vmid) from=12.5u to=12.7u > /dev/null
meas tran vmid_sink   avg v(vmid) from=13.7u to=13.9u > /dev/null
let load_src  = 1000 * (vmid_source - vmid_rest)
let load_snk  = 1000 * (vmid_sink - vmid_rest)
let vmid_load = abs(load_src)
if abs(load_snk) > vmid_load
  let vmid_load = abs(load_snk)
end

* ---- start-up ----------------------------------------------------------------
* IREF: 90% of the settled copy current, after VDD reaches 90% and after EN
* rises, whichever is later. ISC: the last time its copy is 10% away from its
* settled value. The bias can be up before VDD reaches 90%, so only the EN
* case is sure to be positive.
let on_level   = 0.9 * iref_end
let vdd_level  = 0.9 * vdd_end
let half_level = 0.5 * vdd_end
meas tran vdd_up   when v(vdd)=$&vdd_level    rise=1 > /dev/null
meas tran copy_up  when i(vcopy)=$&on_level   rise=1 > /dev/null
meas tran en_up    when v(en)=$&half_level    rise=1 td=6u > /dev/null
meas tran copy_en  when i(vcopy)=$&on_level   rise=1 td=6u > /dev/null
let isc_away = abs(isccopy / isc_end - 1)
meas tran isc_up   when isc_away=0.1 fall=last from=0.5u to=4.9u > /dev/null
meas tran isc_upen when isc_away=0.1 fall=last from=7u   to=8.9u > /dev/null
let isc_lost = abs(isccopy / isc_en - 1)
meas tran isc_back when isc_lost=0.1 fall=last from=10u  to=11u > /dev/null

* A core that failed to start carries only leakage, as it does with EN low.
if iref_end <= 0 | iref_end < 1000 * abs(iref_off)
  echo "Error: the bias core did not start (IREF copy $&iref_end A)"
  quit 1
end
if isc_end <= 0 | isc_end < 1000 * abs(isc_off)
  echo "Error: the ISC line did not start (ISC copy $&isc_end A)"
  quit 1
end
let start_vdd = copy_up - vdd_up
let start_en  = copy_en - en_up
let start     = start_en
if start_vdd > start
  let start = start_vdd
end
if isc_up - vdd_up > start
  let start = isc_up - vdd_up
end
if isc_upen - en_up > start
  let start = isc_upen - en_up
end

let startup_us     = start * 1e6
let iref_ua        = iref_end * 1e6
let isc_ua         = isc_end * 1e6
let vsc_v          = vsc_end
let csc_ff         = c_sc * 1e15
let isc_err_pct    = isc_err
let isc_ripple_pct = ripple
let isc_restart_us = (isc_back - 10e-6) * 1e6
let isc_off_na     = isc_off * 1e9
let iref_off_na    = iref_off * 1e9
let vmid_v         = vmid_end
let vmid_load_mv   = vmid_load
let vlo_v          = vlo_end
let vhi_v          = vhi_end
let vmid_off_v     = vmid_off
let bias_power_uw  = power_end * 1e6
let off_power_uw   = power_off * 1e6
echo "startup_us = $&startup_us"
echo "iref_ua = $&iref_ua"
echo "isc_ua = $&isc_ua"
echo "vsc_v = $&vsc_v"
echo "csc_ff = $&csc_ff"
echo "isc_err_pct = $&isc_err_pct"
echo "isc_err_first_pct = $&err_end"
echo "isc_err_again_pct = $&err_en"
echo "isc_ripple_pct = $&isc_ripple_pct"
echo "isc_restart_us = $&isc_restart_us"
echo "isc_off_na = $&isc_off_na"
echo "vmid_v = $&vmid_v"
echo "vmid_load_mv = $&vmid_load_mv"
echo "vmid_source_mv = $&load_src"
echo "vmid_sink_mv = $&load_snk"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "bias_power_uw = $&bias_power_uw"
echo "iref_off_na = $&iref_off_na"
echo "vmid_off_v = $&vmid_off_v"
echo "off_power_uw = $&off_power_uw"
.endc
.end
