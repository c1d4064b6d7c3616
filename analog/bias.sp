* ==============================================================================
* bias.sp              beta multiplier, switched-capacitor reference, levels
* ==============================================================================

* ---- switched-capacitor unit plate ---------------------------------------------
* The DTC's 2 x 2 um load plate, so C_SC and the DTC step share the MIM corner
.subckt bias_csc_unit SC VSS
xcap   SC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends bias_csc_unit

* ---- decoupling unit ----------------------------------------------------------
* Eight 1.6 pF plates, 12.8 pF a unit
.subckt bias_cdec_unit TOP VSS
xcap0 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap3 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap4 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap5 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap6 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcap7 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
.ends bias_cdec_unit

.subckt bias VDD VSS EN REF IREF ISC VMID VLO VHI


* ---- enable ------------------------------------------------------------------
xpen   enb  EN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnen   enb  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_enb enb  VSS  3f

* ---- beta multiplier ---------------------------------------------------------
* Long devices for mirror accuracy at 10 uA, K = 4 between the NMOS pair.
xpa    ngate pgate VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb    pgate pgate VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna    ngate ngate VSS   VSS  sky130_fd_pr__nfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb    pgate ngate source VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Sets 10 uA at tt.
xrs    source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.2
cw_pgate  pgate  VSS 4f
cw_ngate  ngate  VSS 4f
cw_source source VSS 2f

* ---- output mirror -----------------------------------------------------------
* IREF into a W=4 L=2 copy (bias testbench) is 10.0 uA at tt, 7.1 uA (-30%) at
* ss 1.71 V -40 C and 15.1 uA (+51%) at ff 1.89 V 125 C. The spread is the
* beta multiplier's own, mobility times res_high_po squared, and every mirror
* of IREF follows it.
xpo    IREF pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno    IREF IREF  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- start-up ----------------------------------------------------------------
* The weak pull-up keeps kick high until ngate rises, and kick then injects
* current from pgate into ngate. About 0.3 uA stays in the pull-up while running.
xpkick kick  enb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnkick kick  ngate VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
xninj  pgate kick  ngate VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_kick kick VSS 2f

* ---- power-down --------------------------------------------------------------
xpoff  pgate EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoff1 ngate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoff2 IREF  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoff3 kick  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- bias currents for the reference ----------------------------------------
* Copies of the beta multiplier's PMOS, 5 uA each at tt
xptsc  tsc    pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrep vrep   pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail of the VMID amplifier, half of IREF
xntmid tmid   IREF  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_tsc  tsc  VSS 2f
cw_tmid tmid VSS 2f

* ---- V_SC ----------------------------------------------------------------------
* The DTC step's non-R*C part (rho) varies by under 4% over corners and
* temperature and rises 1.2% for 5% more VDD. V_SC follows it as 0.6 of a nearly
* flat level plus 0.4 of VDD: the falling Vgs of an NMOS diode and the rising
* drop of a copy of the beta multiplier's current in res_high_po make vrep, and
* the three resistors into vtgt weigh vrep, VDD and ground (xpvb opens the
* VDD leg while EN is low). vtgt is 0.60 V at
* tt, which leaves the charge switch 1 V of gate drive at ss 1.71 V.
xrrep  vrep   vdio  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xnrep  vdio   vdio  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrva   vrep   vtgt  VSS sky130_fd_pr__res_high_po w=0.35 l=275
xpvb   vbt    enb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrvb   vbt    vtgt  VSS sky130_fd_pr__res_high_po w=0.35 l=899
cw_vbt vbt VSS 1f
xrvc   vtgt   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=276
* filters the amplifier's kick back at REF edges
xcvt   vtgt   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_vrep vrep VSS 2f
cw_vdio vdio VSS 1f
cw_vtgt vtgt VSS 4f

* ---- phase generator ---------------------------------------------------------
* REF gated by EN, then two NOR gates crossed through two-inverter delays, so
* the phases never overlap. ph1 also needs EN, so a disabled block holds the
* plate on ground and nothing toggles.
xpri1  refb   REF   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpri0  refb   EN    VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnri1  refb   REF   rst VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnri0  rst    EN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_rst rst VSS 0.5f
xpri2  refi   refb  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnri2  refi   refb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_refb refb VSS 1f
cw_refi refi VSS 1f

* a = not (refb or d2 or enb), three-input NOR
xpa1   pa1    refb  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpa2   pa2    d2    pa1 VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpa3   pha    enb   pa2 VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xna1   pha    refb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2   pha    d2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3   pha    enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_pa1 pa1 VSS 0.5f
cw_pa2 pa2 VSS 0.5f
cw_pha pha VSS 2f
* b = not (refi or d1)
xpb1   pb1    refi  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpb2   phb    d1    pb1 VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnb1   phb    refi  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2   phb    d1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_pb1 pb1 VSS 0.5f
cw_phb phb VSS 2f

* Cross delays, about 0.3 ns of gap between the phases
xpda1  da1    pha   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda1  da1    pha   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpda2  d1     da1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda2  d1     da1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb1  db1    phb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xndb1  db1    phb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb2  d2     db1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xndb2  d2     db1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_da1 da1 VSS 1f
cw_d1  d1  VSS 1f
cw_db1 db1 VSS 1f
cw_d2  d2  VSS 1f

* Switch drivers: ph1 and its complement for the charge gate, ph2 for the dump
xpc1   ph1b   pha   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnc1   ph1b   pha   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpc2   ph1    ph1b  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnc2   ph1    ph1b  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpc3   ph2b   phb   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnc3   ph2b   phb   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpc4   ph2    ph2b  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnc4   ph2    ph2b  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
cw_ph1b ph1b VSS 3f
cw_ph1  ph1  VSS 3f
cw_ph2b ph2b VSS 1f
cw_ph2  ph2  VSS 3f

* ---- switched capacitor --------------------------------------------------------
* 53 units, 0.49 pF at tt. ph1 charges the plate from vsc through an LVT
* transmission gate, ph2 dumps it. The switches settle the plate to 0.1% in
* the 9 ns phase at ss and add about 1% of junction charge.
xsn1   sc     ph1   vsc VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp1   sc     ph1b  vsc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2   sc     ph2   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_sc  sc VSS 2f
xcsc00 sc VSS bias_csc_unit
xcsc01 sc VSS bias_csc_unit
xcsc02 sc VSS bias_csc_unit
xcsc03 sc VSS bias_csc_unit
xcsc04 sc VSS bias_csc_unit
xcsc05 sc VSS bias_csc_unit
xcsc06 sc VSS bias_csc_unit
xcsc07 sc VSS bias_csc_unit
xcsc08 sc VSS bias_csc_unit
xcsc09 sc VSS bias_csc_unit
xcsc10 sc VSS bias_csc_unit
xcsc11 sc VSS bias_csc_unit
xcsc12 sc VSS bias_csc_unit
xcsc13 sc VSS bias_csc_unit
xcsc14 sc VSS bias_csc_unit
xcsc15 sc VSS bias_csc_unit
xcsc16 sc VSS bias_csc_unit
xcsc17 sc VSS bias_csc_unit
xcsc18 sc VSS bias_csc_unit
xcsc19 sc VSS bias_csc_unit
xcsc20 sc VSS bias_csc_unit
xcsc21 sc VSS bias_csc_unit
xcsc22 sc VSS bias_csc_unit
xcsc23 sc VSS bias_csc_unit
xcsc24 sc VSS bias_csc_unit
xcsc25 sc VSS bias_csc_unit
xcsc26 sc VSS bias_csc_unit
xcsc27 sc VSS bias_csc_unit
xcsc28 sc VSS bias_csc_unit
xcsc29 sc VSS bias_csc_unit
xcsc30 sc VSS bias_csc_unit
xcsc31 sc VSS bias_csc_unit
xcsc32 sc VSS bias_csc_unit
xcsc33 sc VSS bias_csc_unit
xcsc34 sc VSS bias_csc_unit
xcsc35 sc VSS bias_csc_unit
xcsc36 sc VSS bias_csc_unit
xcsc37 sc VSS bias_csc_unit
xcsc38 sc VSS bias_csc_unit
xcsc39 sc VSS bias_csc_unit
xcsc40 sc VSS bias_csc_unit
xcsc41 sc VSS bias_csc_unit
xcsc42 sc VSS bias_csc_unit
xcsc43 sc VSS bias_csc_unit
xcsc44 sc VSS bias_csc_unit
xcsc45 sc VSS bias_csc_unit
xcsc46 sc VSS bias_csc_unit
xcsc47 sc VSS bias_csc_unit
xcsc48 sc VSS bias_csc_unit
xcsc49 sc VSS bias_csc_unit
xcsc50 sc VSS bias_csc_unit
xcsc51 sc VSS bias_csc_unit
xcsc52 sc VSS bias_csc_unit

* ---- V_SC hold ---------------------------------------------------------------
* Reservoir on vsc, 4.8 pF, keeps the charge step under 10% of V_SC
xcres0 vsc VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcres1 vsc VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcres2 vsc VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
cw_vsc vsc VSS 5f

* Amplifier: LVT PMOS pair, long so that its gm stays low. Its output ng drives the PMOS diode
* through ndrv, so the diode, not the amplifier, sets the gate level of the
* units at every corner.
xpi1   ma     vtgt  tsc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi2   ng     vsc   tsc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl1   ma     ma    lfoot VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2   ng     ma    lfoot VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Footer: with EN low, the pair would otherwise feed the load backwards
xnlf   lfoot  EN    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ma  ma  VSS 2f
cw_ng  ng  VSS 3f
cw_lfoot lfoot VSS 1f

* Compensation: the zero of rz and ccomp sits on the vsc pole (40 kohm of
* switched capacitor against the reservoir), and cripple filters the REF step.
xrz    ng     zc    VSS sky130_fd_pr__res_high_po w=0.35 l=239
xccomp zc     VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrip  ng     VSS   sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
cw_zc  zc VSS 2f

* Driver into the diode, 2.5 uA at tt, degenerated to keep the loop gain low.
* LVT keeps ng low, inside the amplifier's range and a short slew from ground.
xndrv  psc    ng    ndeg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdeg  ndeg   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=59
cw_ndeg ndeg VSS 1f
* Half a unit as the diode, so the supply units carry six times ndrv
xrdio  VDD    sdio  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xpdio  psc    psc   sdio VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_psc psc VSS 5f
cw_sdio sdio VSS 1f

* ---- supply and mirror units ---------------------------------------------------
* Each unit is an LVT PMOS with its own source resistor (0.15 V at 5 uA), which
* lowers the loop gain and keeps the unit copies matched. Three units feed vsc
* and two feed ISC. The plate also charges the switch junctions and its wiring
* (about 1% at tt), so the block's fixed ratio is
* I_ISC = 0.671 * C_SC * V_SC * f_REF, two thirds of the plate's 1.007.
xrsup0 VDD    ssup0 VSS sky130_fd_pr__res_high_po w=0.35 l=29
xrsup1 VDD    ssup1 VSS sky130_fd_pr__res_high_po w=0.35 l=29
xrsup2 VDD    ssup2 VSS sky130_fd_pr__res_high_po w=0.35 l=29
xpsup0 vsc    psc   ssup0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsup1 vsc    psc   ssup1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsup2 vsc    psc   ssup2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ssup ssup0 VSS 1f

* Gate filter into the ISC units, about 100 ns
xrf    psc    pf    VSS sky130_fd_pr__res_high_po w=0.35 l=99
xcf    pf     VDD   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_pf  pf VSS 3f
xrout0 VDD    sout0 VSS sky130_fd_pr__res_high_po w=0.35 l=29
xrout1 VDD    sout1 VSS sky130_fd_pr__res_high_po w=0.35 l=29
xpout0 ISC    pf    sout0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout1 ISC    pf    sout1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ISC line: the W=4 L=2 diode that the pump copies, 10 uA at tt
xnisc  ISC    ISC   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_isc ISC VSS 5f

* ---- reference power-down ------------------------------------------------------
* EN low opens the supply units and the filter, grounds ng, ISC and vsc
xnoff7 ng     enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpoff2 psc    EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpoff3 pf     EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoff4 ISC    enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoff5 vsc    enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- level divider -----------------------------------------------------------
* Ratiometric to VDD (0.361, 0.472 and 0.583 of VDD), 90 uA at tt. The Thevenin
* resistance of about 4.9 kohm at VLO and VHI is what the lf preset settles
* through; the middle tap only feeds the VMID buffer.
xpdiv  top  enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtop  top  VHI  VSS sky130_fd_pr__res_high_po w=0.69 l=16.23
xrhm   VHI  tap  VSS sky130_fd_pr__res_high_po w=0.69 l=3.645
xrml   tap  VLO  VSS sky130_fd_pr__res_high_po w=0.69 l=3.645
xrbot  VLO  VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=14.36
cw_top top VSS 2f
cw_tap tap VSS 2f

* ---- VMID buffer ---------------------------------------------------------------
* R_P returns its +-I_P (up to 17 uA, switched every REF cycle) here, so VMID is
* held by a super source follower into a decoupling bank, and a slow amplifier
* only trims its level to the tap. The bank holds VMID within a cycle, and the
* follower pulls a run of equal decisions back within a few cycles.
* Trim amplifier, LVT NMOS pair into a PMOS mirror
xnm1   mb     tap   tmid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm2   mo     VMID  tmid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm1   mb     mb    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2   mo     mb    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_mb  mb VSS 2f
cw_mo  mo VSS 2f
* Dominant pole of the trim loop, well under the follower's bandwidth
xctrim mo     VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Follower: xnf carries a fixed IREF copy, and the shunt PMOS takes whatever
* VMID draws or returns. The sinks (an IREF copy and five ISC copies) hold the
* shunt near 55 uA at tt, so it still conducts with 17 uA pushed in.
xndx   pdx    IREF  VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdx   pdx    pdx   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfx   vx     pdx   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_pdx  pdx  VSS 2f
xnf    vx     mo    VMID  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsh   VMID   vx    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmo1  VMID   IREF  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmo2  VMID   ISC   VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_vx   vx   VSS 3f
* Decoupling bank, 102 pF at tt
xdec0 VMID VSS bias_cdec_unit
xdec1 VMID VSS bias_cdec_unit
xdec2 VMID VSS bias_cdec_unit
xdec3 VMID VSS bias_cdec_unit
xdec4 VMID VSS bias_cdec_unit
xdec5 VMID VSS bias_cdec_unit
xdec6 VMID VSS bias_cdec_unit
xdec7 VMID VSS bias_cdec_unit
cw_vmid VMID VSS 5f

* EN low: follower and shunt off, VMID to ground
xnoff8 mo     enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpoff5 pdx    EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpoff4 vx     EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoff6 VMID   enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
