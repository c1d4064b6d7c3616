* ==============================================================================
* bias.sp              bias start-up, IREF copy, levels and power
* ==============================================================================

* ---- supply and enable -------------------------------------------------------
* VDD ramps from 0 to vdd in 1 us through 10 ohm. EN follows the ramp through
* 1 kohm, drops at 5 us and rises again at 7 us.
vsupply  supply 0      pwl(0 0 100n 0 1.1u {vdd})
rsupply  supply source 10
vpower   source vdd    0
venable  enable 0      pwl(0 0 100n 0 1.1u {vdd} 5u {vdd} 5.0001u 0 7u 0 7.0001u {vdd})
renable  enable en     1k

* ---- device under test -------------------------------------------------------
xbias vdd 0 en iref vmid vlo vhi bias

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

* ---- level load --------------------------------------------------------------
* The loop filter, released
xlf      vctrl vprop 0 vmid vlo vhi preset psel lf
rpreset  preset 0 1k
rpsel    psel   0 1k

.options method=trap
.control
tran 2n 10u

* settled values
meas tran iref_end avg i(vcopy)  from=4u    to=4.9u > /dev/null
meas tran iref_off avg i(vcopy)  from=6.5u  to=6.9u > /dev/null
meas tran vdd_end  avg v(vdd)    from=4u    to=4.9u > /dev/null
meas tran vmid_end avg v(vmid)   from=4u    to=4.9u > /dev/null
meas tran vlo_end  avg v(vlo)    from=4u    to=4.9u > /dev/null
meas tran vhi_end  avg v(vhi)    from=4u    to=4.9u > /dev/null
meas tran vmid_off avg v(vmid)   from=6.5u  to=6.9u > /dev/null
let power = v(vdd) * i(vpower)
meas tran power_end avg power    from=4u    to=4.9u > /dev/null
meas tran power_off avg power    from=6.5u  to=6.9u > /dev/null

* start-up: 90% of the settled copy current, after VDD reaches 90% and after
* EN rises, whichever is later. The bias can be up before VDD reaches 90%, so
* only the EN case is sure to be positive.
let on_level   = 0.9 * iref_end
let vdd_level  = 0.9 * vdd_end
let half_level = 0.5 * vdd_end
meas tran vdd_up   when v(vdd)=$&vdd_level    rise=1 > /dev/null
meas tran copy_up  when i(vcopy)=$&on_level   rise=1 > /dev/null
meas tran en_up    when v(en)=$&half_level    rise=1 td=6u > /dev/null
meas tran copy_en  when i(vcopy)=$&on_level   rise=1 td=6u > /dev/null
* A core that failed to start carries only leakage, as it does with EN low.
if iref_end <= 0 | iref_end < 1000 * abs(iref_off)
  echo "Error: the bias core did not start (IREF copy $&iref_end A)"
  quit 1
end
let start_vdd = copy_up - vdd_up
let start_en  = copy_en - en_up
let start     = start_en
if start_vdd > start
  let start = start_vdd
end

let startup_us     = start * 1e6
let iref_ua        = iref_end * 1e6
let iref_off_na    = iref_off * 1e9
let vmid_v         = vmid_end
let vlo_v          = vlo_end
let vhi_v          = vhi_end
let vmid_off_v     = vmid_off
let bias_power_uw  = power_end * 1e6
let off_power_uw   = power_off * 1e6
echo "startup_us = $&startup_us"
echo "iref_ua = $&iref_ua"
echo "vmid_v = $&vmid_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "bias_power_uw = $&bias_power_uw"
echo "iref_off_na = $&iref_off_na"
echo "vmid_off_v = $&vmid_off_v"
echo "off_power_uw = $&off_power_uw"
.endc
.end
