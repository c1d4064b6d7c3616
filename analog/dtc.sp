* ==============================================================================
* dtc.sp               reference-path dither delay, switched MIM load
* ==============================================================================

* ---- load unit -----------------------------------------------------------------
* A 2 x 2 um plate (9.2 fF) is the unit. Smaller plates take more spread from the
* edge term of the cap corners. The switch hangs off x, not in the path from drive
* to x, so its resistance only shields the plate a little.
.subckt dtc_unit X SEL VSS
xcap   X plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsw    plate SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_plate plate VSS 0.5f
.ends dtc_unit

.subckt dtc VDD VSS REF EN DSIGN DT0 DT1 DT2 DT3 DT4 REFD

* ---- reference gate -------------------------------------------------------------
* EN sits at the top of the stack so that REF edges cannot share charge onto
* gated_b while EN is low. The small gate keeps REF's load near 9 fF.
xgate_pref gated_b REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_pen  gated_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_nen  gated_b EN gate_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_nref gate_stack REF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_gated_b gated_b VSS 2f
cw_gate_st gate_stack VSS 0.5f

* ---- pre-driver -----------------------------------------------------------------
* 12 um pull-up for a fast rise into the driver's gates (about 100 fF)
xpre_p     gated gated_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpre_n     gated gated_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_gated   gated VSS 3f

* ---- driver ---------------------------------------------------------------------
* A single 60 um pull-down, about 10 ohm, so that the driver is a small and steady
* part of the resistance from drive to x. The 8 um pull-up has the whole low phase
* of REF to recharge x.
xdrv_p     drive gated VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv_n     drive gated VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
cw_drive   drive VSS 3f

* ---- delay resistor -------------------------------------------------------------
* About 290 ohm with the heads, for 2.0 ps a unit at tt
xres       drive x VSS sky130_fd_pr__res_high_po w=5.73 l=3.85
cw_x       x VSS 8f

* ---- fixed load -----------------------------------------------------------------
* 34 fF keeps the lightest load (no unit on) off the bend of the delay curve
xfixed     x VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- switched load: 33 units on the sign, 1-2-4-8-16 on the code -----------------
* DSIGN = 1 turns on 33 + DT units and DSIGN = 0 turns on 31 - DT, so the two
* delays sit symmetrically about 32 units and differ by 2 * (DT + 1) units.
xsign00 x sel_sign VSS dtc_unit
xsign01 x sel_sign VSS dtc_unit
xsign02 x sel_sign VSS dtc_unit
xsign03 x sel_sign VSS dtc_unit
xsign04 x sel_sign VSS dtc_unit
xsign05 x sel_sign VSS dtc_unit
xsign06 x sel_sign VSS dtc_unit
xsign07 x sel_sign VSS dtc_unit
xsign08 x sel_sign VSS dtc_unit
xsign09 x sel_sign VSS dtc_unit
xsign10 x sel_sign VSS dtc_unit
xsign11 x sel_sign VSS dtc_unit
xsign12 x sel_sign VSS dtc_unit
xsign13 x sel_sign VSS dtc_unit
xsign14 x sel_sign VSS dtc_unit
xsign15 x sel_sign VSS dtc_unit
xsign16 x sel_sign VSS dtc_unit
xsign17 x sel_sign VSS dtc_unit
xsign18 x sel_sign VSS dtc_unit
xsign19 x sel_sign VSS dtc_unit
xsign20 x sel_sign VSS dtc_unit
xsign21 x sel_sign VSS dtc_unit
xsign22 x sel_sign VSS dtc_unit
xsign23 x sel_sign VSS dtc_unit
xsign24 x sel_sign VSS dtc_unit
xsign25 x sel_sign VSS dtc_unit
xsign26 x sel_sign VSS dtc_unit
xsign27 x sel_sign VSS dtc_unit
xsign28 x sel_sign VSS dtc_unit
xsign29 x sel_sign VSS dtc_unit
xsign30 x sel_sign VSS dtc_unit
xsign31 x sel_sign VSS dtc_unit
xsign32 x sel_sign VSS dtc_unit
xbit0_00 x sel0 VSS dtc_unit
xbit1_00 x sel1 VSS dtc_unit
xbit1_01 x sel1 VSS dtc_unit
xbit2_00 x sel2 VSS dtc_unit
xbit2_01 x sel2 VSS dtc_unit
xbit2_02 x sel2 VSS dtc_unit
xbit2_03 x sel2 VSS dtc_unit
xbit3_00 x sel3 VSS dtc_unit
xbit3_01 x sel3 VSS dtc_unit
xbit3_02 x sel3 VSS dtc_unit
xbit3_03 x sel3 VSS dtc_unit
xbit3_04 x sel3 VSS dtc_unit
xbit3_05 x sel3 VSS dtc_unit
xbit3_06 x sel3 VSS dtc_unit
xbit3_07 x sel3 VSS dtc_unit
xbit4_00 x sel4 VSS dtc_unit
xbit4_01 x sel4 VSS dtc_unit
xbit4_02 x sel4 VSS dtc_unit
xbit4_03 x sel4 VSS dtc_unit
xbit4_04 x sel4 VSS dtc_unit
xbit4_05 x sel4 VSS dtc_unit
xbit4_06 x sel4 VSS dtc_unit
xbit4_07 x sel4 VSS dtc_unit
xbit4_08 x sel4 VSS dtc_unit
xbit4_09 x sel4 VSS dtc_unit
xbit4_10 x sel4 VSS dtc_unit
xbit4_11 x sel4 VSS dtc_unit
xbit4_12 x sel4 VSS dtc_unit
xbit4_13 x sel4 VSS dtc_unit
xbit4_14 x sel4 VSS dtc_unit
xbit4_15 x sel4 VSS dtc_unit

* ---- observer -------------------------------------------------------------------
* x falls as an R*C exponential, and the step is R*C times the log of VDD over the
* level of x at which obs switches. LVT devices keep both transistors well on at
* that level at ss and -40 C, so obs follows its DC trip instead of lagging far
* below it. The 12 um pull-up holds the trip at 0.48 to 0.52 of VDD over the
* corners, and the minimum-size second stage keeps obs lightly loaded.
* The output stage rises into the detector and PFD inputs (about 25 fF).
xobs_n     obs x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xobs_p     obs x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbuf_n     obs_b obs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_p     obs_b obs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n     REFD obs_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p     REFD obs_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_obs     obs VSS 2f
cw_obs_b   obs_b VSS 2f

* ---- sign gating ----------------------------------------------------------------
* EN low holds the sign at 0, so DSIGN edges cannot dump unit charge onto x while
* it is parked high. The select logic is near minimum size because it has most of
* a reference cycle to settle.
xsgn_pa    sign_b DSIGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_pb    sign_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_na    sign_b DSIGN sign_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_nb    sign_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_ip    sign sign_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_in    sign sign_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_sign_b  sign_b VSS 2f
cw_sign_st sign_stack VSS 0.5f
cw_sign    sign VSS 4f

* 33 switch gates, about 70 fF
xsel_sp    sel_sign sign_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_sn    sel_sign sign_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sel_sign sel_sign VSS 8f

* ---- code select: sel = DT when the sign is 1, else not DT ------------------------
xinv0_p    dt0_b DT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_n    dt0_b DT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_an   mux0 sign dt0_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_ap   mux0 sign_b dt0_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux0_bn   mux0 sign_b DT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_bp   mux0 sign DT0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0_p    sel0 mux0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0_n    sel0 mux0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt0_b   dt0_b VSS 1f
cw_mux0    mux0 VSS 1f
cw_sel0    sel0 VSS 1f

xinv1_p    dt1_b DT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n    dt1_b DT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_an   mux1 sign dt1_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_ap   mux1 sign_b dt1_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux1_bn   mux1 sign_b DT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_bp   mux1 sign DT1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1_p    sel1 mux1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1_n    sel1 mux1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt1_b   dt1_b VSS 1f
cw_mux1    mux1 VSS 1f
cw_sel1    sel1 VSS 1.5f

xinv2_p    dt2_b DT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n    dt2_b DT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_an   mux2 sign dt2_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_ap   mux2 sign_b dt2_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux2_bn   mux2 sign_b DT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_bp   mux2 sign DT2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2_p    sel2 mux2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2_n    sel2 mux2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt2_b   dt2_b VSS 1f
cw_mux2    mux2 VSS 1f
cw_sel2    sel2 VSS 2f

* 8 and 16 switch gates on the two upper bits
xinv3_p    dt3_b DT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n    dt3_b DT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_an   mux3 sign dt3_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_ap   mux3 sign_b dt3_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux3_bn   mux3 sign_b DT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_bp   mux3 sign DT3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3_p    sel3 mux3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3_n    sel3 mux3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_dt3_b   dt3_b VSS 1f
cw_mux3    mux3 VSS 1f
cw_sel3    sel3 VSS 3f

xinv4_p    dt4_b DT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n    dt4_b DT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux4_an   mux4 sign dt4_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux4_ap   mux4 sign_b dt4_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux4_bn   mux4 sign_b DT4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux4_bp   mux4 sign DT4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel4_p    sel4 mux4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4_n    sel4 mux4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_dt4_b   dt4_b VSS 1f
cw_mux4    mux4 VSS 1f
cw_sel4    sel4 VSS 5f

.ends dtc
