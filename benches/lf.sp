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
* Released until 1 us, then VMID (1 us), VLO (3.5 us), VHI (6 us), released
* again at 8.5 us. Codes come through 1 kohm with 100 ps edges.
vpreset  preset_code 0 pwl(0 0 1u 0 1.0001u {vdd} 3.5u {vdd} 3.5001u 0 6u 0 6.0001u {vdd} 8.5u {vdd} 8.5001u 0)
vpsel    psel_code   0 pwl(0 0 3.5u 0 3.5001u {vdd} 8.5u {vdd} 8.5001u 0)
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
* About 1 uA through 1 Mohm into the middle copy's VPROP for 20 ns from 8.6 us,
* as a proportional pump pulse. The source rests near VMID, and 1 Mohm against
* R_P changes the decay by under 1%. The current returns through VMID, so the
* step and decay are read against VMID and VMID's own shift is printed.
vkick    kick 0 pwl(0 {0.472*vdd} 8.6u {0.472*vdd} 8.6001u {0.472*vdd+1} 8.62u {0.472*vdd+1} 8.6201u {0.472*vdd})
rkick    kick prop_step 1meg
* A 100 ps pulse train from 8.6 us sets time points through the step, since the
* 2 ns step that suits the rest of the run is longer than tau_P.
vmarks   marks 0 pulse(0 1 8.6u 10p 10p 40p 100p 600)
rmarks   marks 0 1k
xvpstep  0 prop_step 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- proportional current into the return --------------------------------------
* The pump on the bias block's ISC line steers its proportional current (code
* r = 5, m = 53, 17 uA nominal, the top of the tracking range) into a released
* filter of its own, so it returns through R_P into VMID. Decisions move 2 ns
* after each REF edge from 8.7 us: 16 alternating, then five up and five down.
* Both stay low before, so every unit dumps during the presets.
xcp      vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc pctrl pint pprop cp
xlfp     pctrl pint pprop 0 vmid vlo vhi off off lf
.ic v(pctrl)=0.85 v(pint)=0.85
xvtoip   0 pctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=20   l=1 ad=5.8    as=5.8    pd=40.58 ps=40.58
xvpip    0 pprop 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.5 ns time points through the decisions, for the cycle averages
vmarksp  marksp 0 pulse(0 1 8.7u 10p 10p 200p 500p 1080)
rmarksp  marksp 0 1k
vbup     bup_code 0 pwl(0 0 8702.0n 0 8702.1n {vdd} 8722.0n {vdd} 8722.1n 0 8742.0n 0
+ 8742.1n {vdd} 8762.0n {vdd} 8762.1n 0 8782.0n 0 8782.1n {vdd} 8802.0n {vdd} 8802.1n 0
+ 8822.0n 0 8822.1n {vdd} 8842.0n {vdd} 8842.1n 0 8862.0n 0 8862.1n {vdd} 8882.0n {vdd}
+ 8882.1n 0 8902.0n 0 8902.1n {vdd} 8922.0n {vdd} 8922.1n 0 8942.0n 0 8942.1n {vdd}
+ 8962.0n {vdd} 8962.1n 0 8982.0n 0 8982.1n {vdd} 9002.0n {vdd} 9002.1n 0 9022.0n 0
+ 9022.1n {vdd} 9122.0n {vdd} 9122.1n 0)
vbdn     bdn_code 0 pwl(0 0 8722.0n 0 8722.1n {vdd} 8742.0n {vdd} 8742.1n 0 8762.0n 0
+ 8762.1n {vdd} 8782.0n {vdd} 8782.1n 0 8802.0n 0 8802.1n {vdd} 8822.0n {vdd} 8822.1n 0
+ 8842.0n 0 8842.1n {vdd} 8862.0n {vdd} 8862.1n 0 8882.0n 0 8882.1n {vdd} 8902.0n {vdd}
+ 8902.1n 0 8922.0n 0 8922.1n {vdd} 8942.0n {vdd} 8942.1n 0 8962.0n 0 8962.1n {vdd}
+ 8982.0n {vdd} 8982.1n 0 9002.0n 0 9002.1n {vdd} 9022.0n {vdd} 9022.1n 0 9122.0n 0
+ 9122.1n {vdd} 9222.0n {vdd} 9222.1n 0)
rbup     bup_code bup 50
rbdn     bdn_code bdn 50
rpup     pup 0 1k
rpdn     pdn 0 1k
racq     acq 0 1k
rc0      vdd c0 1k
rc1      c1 0 1k
rc2      vdd c2 1k
rc3      c3 0 1k
rc4      vdd c4 1k
rc5      vdd c5 1k
rc6      vdd c6 1k
rc7      c7 0 1k
rc8      vdd c8 1k
cw_pprop pprop 0 6f

* R_P's own size on a 0.1 V source, for I_P at this corner
vrp_copy rp_top 0 0.1
xrp_copy rp_top 0 0 sky130_fd_pr__res_high_po w=0.69 l=20.11

.options method=trap
.control
tran 2n 9.24u

* ---- levels and settled errors, last 0.5 us of each preset -------------------
meas tran mid_level avg v(vmid)  from=3.1u  to=3.5u > /dev/null
meas tran lo_level  avg v(vlo)   from=5.6u  to=6u  > /dev/null
meas tran hi_level  avg v(vhi)   from=8.1u  to=8.5u > /dev/null
meas tran mid_ctrl  avg v(vctrl) from=3.1u  to=3.5u > /dev/null
meas tran lo_ctrl   avg v(vctrl) from=5.6u  to=6u  > /dev/null
meas tran hi_ctrl   avg v(vctrl) from=8.1u  to=8.5u > /dev/null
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
meas tran mid_done when mid_error=1m fall=last from=1u   to=3.5u > /dev/null
meas tran lo_done  when lo_error=1m  fall=last from=3.5u to=6u   > /dev/null
meas tran hi_done  when hi_error=1m  fall=last from=6u   to=8.5u > /dev/null
let settle_mid_us = (mid_done - 1u) * 1e6
let settle_lo_us  = (lo_done - 3.5u) * 1e6
let settle_hi_us  = (hi_done - 6u) * 1e6
let settle_us = settle_mid_us
if settle_lo_us > settle_us
  let settle_us = settle_lo_us
end
if settle_hi_us > settle_us
  let settle_us = settle_hi_us
end

* ---- leakage of the released copies ------------------------------------------
meas tran leak_low  avg i(vleak1) from=1u to=8.5u > /dev/null
meas tran leak_mid  avg i(vleak2) from=1u to=8.5u > /dev/null
meas tran leak_high avg i(vleak3) from=1u to=8.5u > /dev/null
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
meas tran vprop_rest avg vprop_offset from=8.1u  to=8.5u > /dev/null
let vprop_offset_mv = vprop_rest * 1e3

* ---- VPROP step and decay ----------------------------------------------------
let prop_rise = v(prop_step) - v(vmid)
meas tran prop_base avg prop_rise from=8.5u to=8.6u > /dev/null
meas tran prop_peak find prop_rise at=8.62u > /dev/null
let prop_step_mv = (prop_peak - prop_base) * 1e3
meas tran vmid_base avg v(vmid) from=8.5u to=8.6u > /dev/null
meas tran vmid_kick find v(vmid) at=8.62u > /dev/null
let vmid_shift_mv = (vmid_kick - vmid_base) * 1e3
if prop_step_mv < 5
  echo "Error: the proportional step reaches only $&prop_step_mv mV"
  quit 1
end
let decay_level  = prop_base + (prop_peak - prop_base) * exp(-1)
let settle_level = prop_base + (prop_peak - prop_base) * 0.01
meas tran prop_tau    when prop_rise=$&decay_level  fall=1 td=8.6201u > /dev/null
meas tran prop_settle when prop_rise=$&settle_level fall=1 td=8.6201u > /dev/null
let tau_p_ns        = (prop_tau - 8.6201u) * 1e9
let vprop_settle_ns = (prop_settle - 8.6201u) * 1e9

* ---- return node under the proportional current ---------------------------------
* Cycle k spans the decision held from 2 ns after REF edge k. Up cycles are the
* even ones. A sentinel catches a measure that failed and kept its old value.
let across = v(pprop) - v(vmid)
meas tran vmid_rest avg v(vmid) from=8.65u to=8.7u > /dev/null
meas tran rp_current avg i(vrp_copy) from=8.65u to=8.7u > /dev/null
let r_p = 0.1 / abs(rp_current)
let cycles = 26
let vmid_cycle   = vector(cycles)
let across_cycle = vector(cycles)
let vprop_cycle  = vector(cycles)
let vprop_end    = vector(cycles)
let vmid_end     = vector(cycles)
let k = 0
while k < cycles
  let t1 = 8.702e-6 + k * 20e-9
  let t2 = t1 + 20e-9
  let cycle_vmid = 1e9
  let cycle_across = 1e9
  let cycle_vprop = 1e9
  let end_vprop = 1e9
  let end_vmid = 1e9
  meas tran cycle_vmid   avg v(vmid)  from=$&t1 to=$&t2 > /dev/null
  meas tran cycle_across avg across   from=$&t1 to=$&t2 > /dev/null
  meas tran cycle_vprop  avg v(pprop) from=$&t1 to=$&t2 > /dev/null
  meas tran end_vprop    find v(pprop) at=$&t2 > /dev/null
  meas tran end_vmid     find v(vmid)  at=$&t2 > /dev/null
  if cycle_vmid > 1e8 | cycle_across > 1e8 | cycle_vprop > 1e8 | end_vprop > 1e8 | end_vmid > 1e8
    echo "Error: a cycle measure failed at cycle $&k"
    quit 1
  end
  let vmid_cycle[k]   = cycle_vmid - vmid_rest
  let across_cycle[k] = cycle_across
  let vprop_cycle[k]  = cycle_vprop
  let vprop_end[k]    = end_vprop
  let vmid_end[k]     = end_vmid
  let k = k + 1
end

* Alternating decisions: cycles 6 to 15
let up_across = 0
let down_across = 0
let up_vmid = 0
let down_vmid = 0
let vprop_hold = 0
let vmid_hold = 0
let k = 6
while k < 16
  let up_across   = up_across + across_cycle[k] / 5
  let down_across = down_across + across_cycle[k + 1] / 5
  let up_vmid     = up_vmid + vmid_cycle[k] / 5
  let down_vmid   = down_vmid + vmid_cycle[k + 1] / 5
  let vprop_hold  = vprop_hold + abs(vprop_end[k] - vprop_cycle[k]) / 10 + abs(vprop_end[k + 1] - vprop_cycle[k + 1]) / 10
  let vmid_hold   = vmid_hold + abs(vmid_end[k] - vmid_rest - vmid_cycle[k]) / 10 + abs(vmid_end[k + 1] - vmid_rest - vmid_cycle[k + 1]) / 10
  let k = k + 2
end
let ip_rp = (up_across - down_across) / 2
if ip_rp < 0.05
  echo "Error: the proportional current reaches only $&ip_rp V across R_P"
  quit 1
end
let vmid_step_pct = 100 * (up_vmid - down_vmid) / 2 / ip_rp
let ip_rp_mv      = ip_rp * 1e3
let ip_ua         = ip_rp / r_p * 1e6
let vprop_hold_mv = vprop_hold * 1e3
let vmid_hold_mv  = vmid_hold * 1e3

* Runs of five equal decisions: the largest cycle average and the last one
let run_worst = 0
let k = 16
while k < 26
  if abs(vmid_cycle[k]) > run_worst
    let run_worst = abs(vmid_cycle[k])
  end
  let k = k + 1
end
let vmid_run_pct = 100 * run_worst / ip_rp
let vmid_run_end_pct = 100 * abs(vmid_cycle[20]) / ip_rp
if abs(vmid_cycle[25]) > abs(vmid_cycle[20])
  let vmid_run_end_pct = 100 * abs(vmid_cycle[25]) / ip_rp
end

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
echo "vmid_step_pct = $&vmid_step_pct"
echo "vmid_run_pct = $&vmid_run_pct"
echo "vmid_run_end_pct = $&vmid_run_end_pct"
echo "ip_rp_mv = $&ip_rp_mv"
echo "ip_ua = $&ip_ua"
echo "vprop_hold_mv = $&vprop_hold_mv"
echo "vmid_hold_mv = $&vmid_hold_mv"
.endc
.end
