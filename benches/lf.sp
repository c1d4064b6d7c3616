* ==============================================================================
* lf.sp                loop filter preset, leakage and proportional node
* ==============================================================================

* ---- supply and bias ---------------------------------------------------------
vsupply  vdd 0 {vdd}
venable  enable 0 {vdd}
renable  enable en 1k
* The bias block's switched-capacitor reference runs from a 50 MHz clock
* through 50 ohm with 100 ps edges.
vref     refs 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref     refs ref 50
cw_ref   ref 0 5f
xbias    vdd 0 en ref iref isc vmid vlo vhi bias
cw_iref  iref 0 10f
cw_isc   isc 0 10f

* ---- control codes -----------------------------------------------------------
* Released until 1 us, then VMID (1 us), VLO (6 us), VHI (11 us), released
* again at 16 us. Codes come through 1 kohm with 100 ps edges.
vpreset  preset_code 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd} 16u {vdd} 16.0001u 0)
vpsel    psel_code   0 pwl(0 0 6u 0 6.0001u {vdd} 16u {vdd} 16.0001u 0)
rpreset  preset_code preset 1k
rpsel    psel_code   psel   1k

* ---- device under test -------------------------------------------------------
* VCTRL and C1 start at 0.4 V, the bottom of the control range.
xlf      vctrl vint vprop 0 vmid vlo vhi preset psel lf
.ic v(vctrl)=0.4 v(vint)=0.4

* ---- ring and pump loads -----------------------------------------------------
* Gates of the ring's two V-to-I inputs and of the pump's matching amplifier on VINT
xvtoi    0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=20   l=1 ad=5.8    as=5.8    pd=40.58 ps=40.58
xreplica 0 vint  0 0 sky130_fd_pr__nfet_01v8     w=2    l=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xvpi     0 vprop 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---- leakage copies ----------------------------------------------------------
* Released filters with VCTRL held at the ends and the middle of its range.
* The current each source delivers is the DC leakage of the preset switches.
vlow     low_rail  0 0.4
vmiddle  mid_rail  0 0.85
vhigh    high_rail 0 1.3
vleak1   low_rail  leak_low  0
vleak2   mid_rail  leak_mid  0
vleak3   high_rail leak_high 0
xleak1   leak_low  int_low  prop_low  0 vmid vlo vhi off off lf
xleak2   leak_mid  int_mid  prop_step 0 vmid vlo vhi off off lf
xleak3   leak_high int_high prop_high 0 vmid vlo vhi off off lf
roff     off 0 1k

* ---- proportional step -------------------------------------------------------
* About 1 uA through 1 Mohm into the middle copy's VPROP for 20 ns from 16.3 us,
* as a proportional pump pulse. The source rests near VMID, and 1 Mohm against
* R_P changes the decay by under 1%. The current returns through the bias
* divider's VMID tap, so the step and decay are read against VMID and the tap's
* own shift is printed.
vkick    kick 0 pwl(0 {0.472*vdd} 16.3u {0.472*vdd} 16.3001u {0.472*vdd+1} 16.32u {0.472*vdd+1} 16.3201u {0.472*vdd})
rkick    kick prop_step 1meg
* A 100 ps pulse train from 16.3 us sets time points through the step, since the
* 2 ns step that suits the rest of the run is longer than tau_P.
vmarks   marks 0 pulse(0 1 16.3u 10p 10p 40p 100p)
rmarks   marks 0 1k
xvpstep  0 prop_step 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options method=trap
.control
tran 2n 16.4u

* ---- levels and settled errors, last 0.5 us of each preset -------------------
meas tran mid_level avg v(vmid)  from=5.5u  to=6u  > /dev/null
meas tran lo_level  avg v(vlo)   from=10.5u to=11u > /dev/null
meas tran hi_level  avg v(vhi)   from=15.5u to=16u > /dev/null
meas tran mid_ctrl  avg v(vctrl) from=5.5u  to=6u  > /dev/null
meas tran lo_ctrl   avg v(vctrl) from=10.5u to=11u > /dev/null
meas tran hi_ctrl   avg v(vctrl) from=15.5u to=16u > /dev/null
let preset_mid_err_mv = (mid_ctrl - mid_level) * 1e3
let preset_lo_err_mv  = (lo_ctrl - lo_level) * 1e3
let preset_hi_err_mv  = (hi_ctrl - hi_level) * 1e3

* A preset that stops short of its level would still settle onto the wrong
* value, so the levels are checked before any settling time is taken.
if abs(preset_mid_err_mv) > 5 | abs(preset_lo_err_mv) > 5 | abs(preset_hi_err_mv) > 5
  echo "Error: VCTRL does not reach a preset level (mid $&preset_mid_err_mv, low $&preset_lo_err_mv, high $&preset_hi_err_mv mV)"
  quit 1
end

* ---- settling to 1 mV of the settled level -----------------------------------
let mid_error = abs(v(vctrl) - mid_ctrl)
let lo_error  = abs(v(vctrl) - lo_ctrl)
let hi_error  = abs(v(vctrl) - hi_ctrl)
meas tran mid_done when mid_error=1m fall=last from=1u  to=6u  > /dev/null
meas tran lo_done  when lo_error=1m  fall=last from=6u  to=11u > /dev/null
meas tran hi_done  when hi_error=1m  fall=last from=11u to=16u > /dev/null
let settle_mid_us = (mid_done - 1u) * 1e6
let settle_lo_us  = (lo_done - 6u) * 1e6
let settle_hi_us  = (hi_done - 11u) * 1e6
let settle_us = settle_mid_us
if settle_lo_us > settle_us
  let settle_us = settle_lo_us
end
if settle_hi_us > settle_us
  let settle_us = settle_hi_us
end

* ---- leakage of the released copies ------------------------------------------
meas tran leak_low  avg i(vleak1) from=1u to=16u > /dev/null
meas tran leak_mid  avg i(vleak2) from=1u to=16u > /dev/null
meas tran leak_high avg i(vleak3) from=1u to=16u > /dev/null
let leak_pa = abs(leak_low)
if abs(leak_mid) > leak_pa
  let leak_pa = abs(leak_mid)
end
if abs(leak_high) > leak_pa
  let leak_pa = abs(leak_high)
end
let leak_pa = leak_pa * 1e12

* ---- VPROP rest level --------------------------------------------------------
let vprop_offset = v(vprop) - v(vmid)
meas tran vprop_rest avg vprop_offset from=15.5u to=16u > /dev/null
let vprop_offset_mv = vprop_rest * 1e3

* ---- VPROP step and decay ----------------------------------------------------
let prop_rise = v(prop_step) - v(vmid)
meas tran prop_base avg prop_rise from=16.2u to=16.3u > /dev/null
meas tran prop_peak find prop_rise at=16.32u > /dev/null
let prop_step_mv = (prop_peak - prop_base) * 1e3
meas tran vmid_base avg v(vmid) from=16.2u to=16.3u > /dev/null
meas tran vmid_kick find v(vmid) at=16.32u > /dev/null
let vmid_shift_mv = (vmid_kick - vmid_base) * 1e3
if prop_step_mv < 5
  echo "Error: the proportional step reaches only $&prop_step_mv mV"
  quit 1
end
let decay_level  = prop_base + (prop_peak - prop_base) * exp(-1)
let settle_level = prop_base + (prop_peak - prop_base) * 0.01
meas tran prop_tau    when prop_rise=$&decay_level  fall=1 td=16.3201u > /dev/null
meas tran prop_settle when prop_rise=$&settle_level fall=1 td=16.3201u > /dev/null
let tau_p_ns        = (prop_tau - 16.3201u) * 1e9
let vprop_settle_ns = (prop_settle - 16.3201u) * 1e9

echo "preset_mid_err_mv = $&preset_mid_err_mv"
echo "preset_lo_err_mv = $&preset_lo_err_mv"
echo "preset_hi_err_mv = $&preset_hi_err_mv"
echo "settle_mid_us = $&settle_mid_us"
echo "settle_lo_us = $&settle_lo_us"
echo "settle_hi_us = $&settle_hi_us"
echo "settle_us = $&settle_us"
echo "leak_pa = $&leak_pa"
echo "vprop_offset_mv = $&vprop_offset_mv"
echo "vprop_step_mv = $&prop_step_mv"
echo "vmid_shift_mv = $&vmid_shift_mv"
echo "tau_p_ns = $&tau_p_ns"
echo "vprop_settle_ns = $&vprop_settle_ns"
.endc
.end
