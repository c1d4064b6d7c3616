* ==============================================================================
* lf.sp                loop filter preset settling and leakage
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
* The ring is held stopped. Its tuning converters draw their current with EN low
* too, so their gates load VCTRL and VPROP as in the loop.
vringen  ringen_code 0 0
rringen  ringen_code ringen 1k
rb0      b0 0 1k
rb1      b1 0 1k
rb2      b2 0 1k
rb3      b3 0 1k
xring    vdd 0 vctrl vprop iref b0 b1 b2 b3 ringen ck ring
cw_ck    ck 0 5f
* The real pump would add about 80 s a point, so only its input gates
* are here: the matching pair and dump buffer on VINT (n 2 + 8 um, p 4 + 16 um)
* and the proportional buffer on VPROP (n 2 um, p 4 um), all L = 0.5 um.
xgintn   0   vint  0   0   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xgintp   vdd vint  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
xgpropn  0   vprop 0   0   sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xgpropp  vdd vprop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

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
xleak2   leak_mid  int_mid  prop_mid  0 vmid vlo vhi off off lf
xleak3   leak_high int_high prop_high 0 vmid vlo vhi off off lf
roff     off 0 1k

.options method=trap
.control
tran 2n 8.5u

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

echo "preset_mid_err_mv = $&preset_mid_err_mv"
echo "preset_lo_err_mv = $&preset_lo_err_mv"
echo "preset_hi_err_mv = $&preset_hi_err_mv"
echo "settle_mid_us = $&settle_mid_us"
echo "settle_lo_us = $&settle_lo_us"
echo "settle_hi_us = $&settle_hi_us"
echo "settle_us = $&settle_us"
echo "leak_pa = $&leak_pa"
echo "vprop_offset_mv = $&vprop_offset_mv"
.endc
.end
