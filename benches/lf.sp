* ==============================================================================
* lf.sp                loop filter preset levels, settling and leakage
* ==============================================================================

* ---- supply and bias ---------------------------------------------------------
vsupply  vdd 0 {vdd}
venable  enable 0 {vdd}
renable  enable en 1k
xbias    vdd 0 en iref vmid vlo vhi bias
cw_iref  iref 0 10f

* ---- control codes -----------------------------------------------------------
* Released until 1 us, then VMID (1 us), VLO (6 us), VHI (11 us), released
* again at 16 us. Codes come through 1 kohm with 100 ps edges.
vpreset  preset_code 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd} 16u {vdd} 16.0001u 0)
vpsel    psel_code   0 pwl(0 0 6u 0 6.0001u {vdd} 16u {vdd} 16.0001u 0)
rpreset  preset_code preset 1k
rpsel    psel_code   psel   1k

* ---- device under test -------------------------------------------------------
* VCTRL and C1 start at 0.4 V, the bottom of the control range.
xlf      vctrl 0 vmid vlo vhi preset psel lf
.ic v(vctrl)=0.4 v(xlf.hold)=0.4

* ---- VCTRL load --------------------------------------------------------------
* Gate of the ring's V-to-I input and the pump's replica amplifier
xvtoi    0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- leakage copies ----------------------------------------------------------
* Released filters with VCTRL held at the ends and the middle of its range.
* The current each source delivers is the DC leakage of the preset switches.
vlow     low_rail  0 0.4
vmiddle  mid_rail  0 0.85
vhigh    high_rail 0 1.3
vleak1   low_rail  leak_low  0
vleak2   mid_rail  leak_mid  0
vleak3   high_rail leak_high 0
xleak1   leak_low  0 vmid vlo vhi off off lf
xleak2   leak_mid  0 vmid vlo vhi off off lf
xleak3   leak_high 0 vmid vlo vhi off off lf
roff     off 0 1k

.options method=trap
.control
tran 2n 17u

* levels and settled errors, over the last 0.5 us of each preset
meas tran mid_level avg v(vmid)  from=5.5u  to=6u
meas tran lo_level  avg v(vlo)   from=10.5u to=11u
meas tran hi_level  avg v(vhi)   from=15.5u to=16u
meas tran mid_ctrl  avg v(vctrl) from=5.5u  to=6u
meas tran lo_ctrl   avg v(vctrl) from=10.5u to=11u
meas tran hi_ctrl   avg v(vctrl) from=15.5u to=16u

* settling to 1 mV of the settled level, from each code change
let mid_error = abs(v(vctrl) - mid_ctrl)
let lo_error  = abs(v(vctrl) - lo_ctrl)
let hi_error  = abs(v(vctrl) - hi_ctrl)
meas tran mid_done when mid_error=1m fall=last from=1u  to=6u
meas tran lo_done  when lo_error=1m  fall=last from=6u  to=11u
meas tran hi_done  when hi_error=1m  fall=last from=11u to=16u

* leakage from the held copies
meas tran leak_low  avg i(vleak1) from=1u to=16u
meas tran leak_mid  avg i(vleak2) from=1u to=16u
meas tran leak_high avg i(vleak3) from=1u to=16u

let preset_mid_err_mv = (mid_ctrl - mid_level) * 1e3
let preset_lo_err_mv  = (lo_ctrl - lo_level) * 1e3
let preset_hi_err_mv  = (hi_ctrl - hi_level) * 1e3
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
let leak_pa = abs(leak_low)
if abs(leak_mid) > leak_pa
  let leak_pa = abs(leak_mid)
end
if abs(leak_high) > leak_pa
  let leak_pa = abs(leak_high)
end
let leak_pa = leak_pa * 1e12

echo "preset_mid_err_mv = $&preset_mid_err_mv"
echo "preset_hi_err_mv = $&preset_hi_err_mv"
echo "preset_lo_err_mv = $&preset_lo_err_mv"
echo "settle_mid_us = $&settle_mid_us"
echo "settle_lo_us = $&settle_lo_us"
echo "settle_hi_us = $&settle_hi_us"
echo "settle_us = $&settle_us"
echo "leak_pa = $&leak_pa"
.endc
.end
