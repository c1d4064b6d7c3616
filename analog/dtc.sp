* ==============================================================================
* dtc.sp               reference-path dither delay, switched MIM load
* ==============================================================================

* ---- load unit -----------------------------------------------------------------
* A 2 x 2 um plate (9.2 fF) is the unit. Smaller plates take more spread from the
* edge term of the cap corners, and larger ones would need less resistance than
* the resistor's own head. The 1 um switch keeps its R*C near 5 ps.
.subckt dtc_unit X SEL VSS
xcap   X plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsw    plate SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_plate plate VSS 0.5f
.ends dtc_unit

.subckt dtc VDD VSS REF EN DSIGN DT0 DT1 DT2 DT3 REFD

* ---- input NAND ---------------------------------------------------------------
* The 40 um pull-down leaves the falling edge to the resistor, and the 4 um
* pull-ups have the whole low phase of REF to recharge x. EN sits at the top of
* the stack so that REF edges cannot share charge onto drive while EN is low.
xdrv_pref  drive REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_pen   drive EN  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_nen   drive EN  stack VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrv_nref  stack REF VSS   VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
cw_drive   drive VSS 2f
cw_stack   stack VSS 1f

* ---- delay resistor -----------------------------------------------------------
* About 190 ohm with the head, for 2.25 ps a unit at tt
xres       drive x VSS sky130_fd_pr__res_high_po w=5.73 l=2.03
cw_x       x VSS 5f

* ---- fixed load ---------------------------------------------------------------
* 34 fF keeps the lightest load (no unit on) off the bend of the delay curve
xfixed     x VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- switched load: 17 units on the sign, 8-4-2-1 on the code ------------------
* DSIGN = 1 turns on 17 + DT units and DSIGN = 0 turns on 15 - DT, so the two
* delays sit symmetrically about 16 units and differ by 2 * (DT + 1) units.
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
xbit0_0 x sel0 VSS dtc_unit
xbit1_0 x sel1 VSS dtc_unit
xbit1_1 x sel1 VSS dtc_unit
xbit2_0 x sel2 VSS dtc_unit
xbit2_1 x sel2 VSS dtc_unit
xbit2_2 x sel2 VSS dtc_unit
xbit2_3 x sel2 VSS dtc_unit
xbit3_0 x sel3 VSS dtc_unit
xbit3_1 x sel3 VSS dtc_unit
xbit3_2 x sel3 VSS dtc_unit
xbit3_3 x sel3 VSS dtc_unit
xbit3_4 x sel3 VSS dtc_unit
xbit3_5 x sel3 VSS dtc_unit
xbit3_6 x sel3 VSS dtc_unit
xbit3_7 x sel3 VSS dtc_unit

* ---- output inverter ----------------------------------------------------------
* The low trip point of a 24 um NMOS against a 10 um PMOS cuts the PMOS threshold's
* share of the corner spread. The rise into the detector inputs (about 20 fF) stays
* under 90 ps at ss.
xout_p     REFD x VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout_n     REFD x VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- sign gating --------------------------------------------------------------
* EN low holds the sign at 0, so DSIGN edges cannot dump unit charge onto x while
* it is parked high. The select logic is near minimum size because it has most of
* a reference cycle to settle.
xsgn_pa    sign_b DSIGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_pb    sign_b EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_na    sign_b DSIGN sign_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_nb    sign_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_ip    sign sign_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsgn_in    sign sign_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_sign_b  sign_b VSS 2f
cw_sign_st sign_stack VSS 0.5f
cw_sign    sign VSS 3f

* 17 switch gates, about 35 fF
xsel_sp    sel_sign sign_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_sn    sel_sign sign_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_sel_sign sel_sign VSS 5f

* ---- code select: sel = DT when the sign is 1, else not DT ------------------------
xinv0_p    dt0_b DT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_n    dt0_b DT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_an   mux0 sign   dt0_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_ap   mux0 sign_b dt0_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux0_bn   mux0 sign_b DT0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux0_bp   mux0 sign   DT0   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0_p    sel0 mux0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0_n    sel0 mux0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt0_b   dt0_b VSS 1f
cw_mux0    mux0 VSS 1f
cw_sel0    sel0 VSS 1f

xinv1_p    dt1_b DT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n    dt1_b DT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_an   mux1 sign   dt1_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_ap   mux1 sign_b dt1_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux1_bn   mux1 sign_b DT1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux1_bp   mux1 sign   DT1   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1_p    sel1 mux1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1_n    sel1 mux1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt1_b   dt1_b VSS 1f
cw_mux1    mux1 VSS 1f
cw_sel1    sel1 VSS 1.5f

xinv2_p    dt2_b DT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n    dt2_b DT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_an   mux2 sign   dt2_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_ap   mux2 sign_b dt2_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux2_bn   mux2 sign_b DT2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux2_bp   mux2 sign   DT2   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2_p    sel2 mux2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2_n    sel2 mux2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dt2_b   dt2_b VSS 1f
cw_mux2    mux2 VSS 1f
cw_sel2    sel2 VSS 2f

* 8 switch gates
xinv3_p    dt3_b DT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n    dt3_b DT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_an   mux3 sign   dt3_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_ap   mux3 sign_b dt3_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmux3_bn   mux3 sign_b DT3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux3_bp   mux3 sign   DT3   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3_p    sel3 mux3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3_n    sel3 mux3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_dt3_b   dt3_b VSS 1f
cw_mux3    mux3 VSS 1f
cw_sel3    sel3 VSS 3f

.ends dtc
