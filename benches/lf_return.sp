* ==============================================================================
* lf_return.sp         pump's proportional current through R_P into VMID
* ==============================================================================

* ---- supply and bias ---------------------------------------------------------
vsupply  vdd 0 {vdd}
venable  enable 0 {vdd}
renable  enable en 1k
vref     refs 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref     refs ref 50
cw_ref   ref 0 5f
xbias    vdd 0 en ref iref isc vmid vlo vhi bias
cw_iref  iref 0 10f
cw_isc   isc 0 10f

* ---- ring load ---------------------------------------------------------------
* The ring loads the pump's filter as in the loop. It is held stopped, since its tuning
* converters draw their current with EN low as well.
vringen  ringen_code 0 0
rringen  ringen_code ringen 1k
rb0      b0 0 1k
rb1      b1 0 1k
rb2      b2 0 1k
rb3      b3 0 1k
xring    vdd 0 pctrl pprop iref b0 b1 b2 b3 ringen ck ring
cw_ck    ck 0 5f

* ---- proportional step -------------------------------------------------------
* About 1 uA through 10 Mohm into VPROP for 20 ns from 8.6 us, as a proportional
* pump pulse, while every pump unit still dumps. The source rests near VMID, so
* it draws nothing from VPROP afterwards, and 10 Mohm against R_P changes I_P*R_P
* by 0.1%. The current returns through VMID, so the step and decay are read
* against VMID and VMID's own shift is printed.
vkick    kick 0 pwl(0 {0.472*vdd} 8.6u {0.472*vdd} 8.6001u {0.472*vdd+10} 8.62u {0.472*vdd+10} 8.6201u {0.472*vdd})
rkick    kick pprop 10meg
* A 100 ps pulse train from 8.6 us sets time points through the step, since the
* 2 ns step that suits the rest of the run is longer than tau_P.
vmarks   marks 0 pulse(0 1 8.6u 10p 10p 40p 100p 600)
rmarks   marks 0 1k

* ---- proportional current into the return --------------------------------------
* The pump on the bias block's ISC line steers its proportional current (code
* r = 5, m = 53, 17 uA nominal, the top of the tracking range) into a released
* filter of its own, so it returns through R_P into VMID. Decisions move 2 ns
* after each REF edge from 8.7 us: 16 alternating, then five up and five down.
* Both stay low before, so every unit dumps while the bias lines settle.
xcp      vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc pctrl pint pprop cp
xlfp     pctrl pint pprop 0 vmid vlo vhi off off lf
roff     off 0 1k
.ic v(pctrl)=0.85 v(pint)=0.85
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

.options method=trap klu
.control
tran 2n 9.24u

* ---- VPROP step and decay ----------------------------------------------------
let prop_rise = v(pprop) - v(vmid)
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
