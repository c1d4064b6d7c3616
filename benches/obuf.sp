* ==============================================================================
* obuf.sp              output buffer edges and power at 800 MHz
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
* The buffer has its own supply so that its power is measured alone.
vsupply  source 0   {vdd}
vpower   source vdd 0
vring    ring_vdd 0 {vdd}

* ---- clock -------------------------------------------------------------------
* 800 MHz through 50 ohm with 100 ps edges into a kit inverter sized as the
* ring's CK driver
vclock   clock 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1.25n)
rclock   clock drive 50
xckp     ck drive ring_vdd ring_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckn     ck drive 0 0               sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ck    ck 0 3f

* ---- divider input on CK -----------------------------------------------------
xdivp    ring_vdd ck ring_vdd ring_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivn    0 ck 0 0                      sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- device under test -------------------------------------------------------
xobuf    vdd 0 ck out obuf
cload    out 0 50f

.options method=trap
.control
tran 5p 25n 0 5p
meas tran supply_level avg v(vdd) from=1n to=2n > /dev/null
let low_level  = 0.2 * supply_level
let high_level = 0.8 * supply_level

* one edge each way in steady state
meas tran rise_time trig v(out) val=$&low_level  rise=12 targ v(out) val=$&high_level rise=12 > /dev/null
meas tran fall_time trig v(out) val=$&high_level fall=12 targ v(out) val=$&low_level  fall=12 > /dev/null
* power over eight whole cycles
let power = v(vdd) * i(vpower)
meas tran power_avg avg power from=10n to=20n > /dev/null

let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let obuf_power_uw = power_avg * 1e6
let edge_ps = rise_ps
if fall_ps > edge_ps
  let edge_ps = fall_ps
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
echo "obuf_power_uw = $&obuf_power_uw"
.endc
.end
