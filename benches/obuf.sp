* ==============================================================================
* obuf.sp              output buffer edges and power at 800 MHz
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
* The buffer has its own supply so that its power is measured alone.
vsupply  source 0   {vdd}
vpower   source vdd 0
vring    ring_vdd 0 {vdd}

* ---- bias block --------------------------------------------------------------
* IREF and VMID at this corner, its reference clocked at 50 MHz through 50 ohm
rben     ring_vdd ben 1k
vref     ref_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref     ref_src ref 50
xbias    ring_vdd 0 ben ref iref isc vmid vlo vhi bias

* ---- ring --------------------------------------------------------------------
* The band and VCTRL are set in the control section for 800 MHz. VPROP rests
* at VMID through the loop filter's R_P and C_P, and the filter's integral part
* follows the VCTRL source on its own resistor.
vctrl    vctrl_src 0 dc 0.85
rctrl    vctrl_src vctrl 1k
rhold    vctrl_src lfctrl 1k
rlfoff   lfoff 0 1k
xlf      lfctrl lfctrl vprop 0 vmid vlo vhi lfoff lfoff lf
vb0      b0_src 0 dc 0
vb1      b1_src 0 dc 0
vb2      b2_src 0 dc 0
vb3      b3_src 0 dc 0
rb0      b0_src b0 1k
rb1      b1_src b1 1k
rb2      b2_src b2 1k
rb3      b3_src b3 1k
ven      en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren      en_src en 1k
xring    ring_vdd 0 vctrl vprop iref b0 b1 b2 b3 en ck ring

* ---- divider on CK, held in reset at N = 16 ----------------------------------
rrstb    rstb 0 1k
rn0      n0 0 1k
rn1      n1 0 1k
rn2      n2 0 1k
rn3      n3 0 1k
rn4      ring_vdd n4 1k
xdiv     ring_vdd 0 ck rstb n0 n1 n2 n3 n4 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 div_out div

* ---- device under test -------------------------------------------------------
xobuf    vdd 0 ck out obuf
cload    out 0 50f

.options method=trap klu
.control
* ---- VMID and the band nearest 800 MHz there ---------------------------------
* Bisection over the band code, as the band search does it, in short runs that
* time CK edges 2 to 6. Every value that outlives a run is kept in the const
* plot.
op
let vmid_v = v(vmid)
let vdd_v = v(ring_vdd)
set vmid_text = "$&vmid_v"
set vdd_text = "$&vdd_v"
setplot const
let vmid_v = $vmid_text
let vdd_v = $vdd_text
let half = vdd_v / 2
let target = 800e6
let fband = vector(16) * 0
let low = 0
let high = 15
let count = 0
alter vctrl dc = $&vmid_v
while count < 7
  if low < high
    let band = floor((low + high) / 2)
  else
    let band = low
    if low > 0
      if fband[low - 1] = 0
        let band = low - 1
      end
    end
  end
  if fband[band] > 0
    break
  end
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4) - 2 * floor(band / 8)
  let bit3 = floor(band / 8)
  let level0 = bit0 * vdd_v
  let level1 = bit1 * vdd_v
  let level2 = bit2 * vdd_v
  let level3 = bit3 * vdd_v
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  tran 20p 30n
  meas tran first when v(ck)=$&half rise=2
  meas tran last when v(ck)=$&half rise=6
  let found = 4 / (last - first)
  set found_text = "$&found"
  destroy
  setplot const
  let fband[band] = $found_text
  if low < high
    if fband[band] < target
      let low = band + 1
    else
      let high = band
    end
  end
  let count = count + 1
end
let band = low
if low > 0
  if abs(fband[low - 1] - target) < abs(fband[low] - target)
    let band = low - 1
  end
end
let f_vmid = fband[band]

* ---- VCTRL for 800 MHz in that band, from a second level 0.1 V away ----------
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit2 = floor(band / 4) - 2 * floor(band / 8)
let bit3 = floor(band / 8)
let level0 = bit0 * vdd_v
let level1 = bit1 * vdd_v
let level2 = bit2 * vdd_v
let level3 = bit3 * vdd_v
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3
let second_v = vmid_v + 0.1
if f_vmid > target
  let second_v = vmid_v - 0.1
end
alter vctrl dc = $&second_v
tran 20p 30n
meas tran first when v(ck)=$&half rise=2
meas tran last when v(ck)=$&half rise=6
let found = 4 / (last - first)
set found_text = "$&found"
destroy
setplot const
let f_second = $found_text
let vctrl_v = vmid_v + (second_v - vmid_v) * (target - f_vmid) / (f_second - f_vmid)
if vctrl_v < 0.4 | vctrl_v > 1.3
  echo "Error: VCTRL for 800 MHz in band $&band is $&vctrl_v V, outside 0.4 to 1.3 V"
  quit 1
end
alter vctrl dc = $&vctrl_v

* ---- edges and power at the operating point ----------------------------------
tran 5p 17n 0 5p
meas tran supply_level avg v(vdd) from=1n to=2n > /dev/null
let low_level  = 0.2 * supply_level
let high_level = 0.8 * supply_level
let mid_level  = 0.5 * supply_level

* clock frequency over eight cycles, then one edge each way in steady state
meas tran ck_first when v(ck)=$&mid_level rise=4 > /dev/null
meas tran ck_last  when v(ck)=$&mid_level rise=12 > /dev/null
meas tran rise_time trig v(out) val=$&low_level  rise=8 targ v(out) val=$&high_level rise=8 > /dev/null
meas tran fall_time trig v(out) val=$&high_level fall=8 targ v(out) val=$&low_level  fall=8 > /dev/null
* power over the same eight whole cycles
let power = v(vdd) * i(vpower)
meas tran power_avg avg power from=$&ck_first to=$&ck_last > /dev/null

let f_ck_mhz = 8 / (ck_last - ck_first) / 1e6
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let obuf_power_uw = power_avg * 1e6
let edge_ps = rise_ps
if fall_ps > edge_ps
  let edge_ps = fall_ps
end
let band_v = const.band
let vctrl_mv = const.vctrl_v * 1e3
let vmid_mv = const.vmid_v * 1e3
echo "band_800 = $&band_v"
echo "vmid_mv = $&vmid_mv"
echo "vctrl_mv = $&vctrl_mv"
echo "f_ck_mhz = $&f_ck_mhz"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
echo "obuf_power_uw = $&obuf_power_uw"
.endc
.end
