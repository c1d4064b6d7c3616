* ==============================================================================
* bbpd.sp              StrongARM bang-bang detector with SR latch
* ==============================================================================
.subckt bbpd VDD VSS REFD DIV BUP BDN

* The input pair compares REFD with DIV, each through its own copy of one buffer
* chain, so the threshold sits at zero spacing by symmetry. The clock reaches the
* tail two stages ahead of the data, and the first input to rise wins the race.

* ---- input stages -----------------------------------------------------------
* Pull-down long and wide: it alone times the rising input against the 100 ps ramp
xa1n   refb  REFD  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xa1p   refb  REFD  VDD   VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xb1n   divb  DIV   VSS   VSS  sky130_fd_pr__nfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xb1p   divb  DIV   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58

* ---- data buffers -----------------------------------------------------------
* Skewed for the rising data edge, whose devices are the large ones
xa2n   ref2  refb  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xa2p   ref2  refb  VDD   VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xa3n   ref3  ref2  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xa3p   ref3  ref2  VDD   VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xa4n   reft  ref3  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xa4p   reft  ref3  VDD   VDD  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58
xb2n   div2  divb  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xb2p   div2  divb  VDD   VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xb3n   div3  div2  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xb3p   div3  div2  VDD   VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xb4n   divt  div3  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xb4p   divt  div3  VDD   VDD  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---- clock driver -----------------------------------------------------------
* Fast rising CK for the tail and four resets. The copy on REFD, with a replica
* of the clock load, gives both pins the same load and Miller current.
xc1n   ckb   DIV   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xc1p   ckb   DIV   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xc2n   ck    ckb   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xc2p   ck    ckb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xd1n   ckxb  REFD  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd1p   ckxb  REFD  VDD   VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd2n   ckx   ckxb  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd2p   ckx   ckxb  VDD   VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58

* ---- clock load replica -----------------------------------------------------
* Same gates as the tail and the four resets
xqt    VSS   ckx   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xqsp   VDD   ckx   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xqsn   VDD   ckx   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xqxp   VDD   ckx   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xqxn   VDD   ckx   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ---- StrongARM --------------------------------------------------------------
* Low-threshold tail and pair, so the pair conducts early in the data edge
xtail  tail  ck    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xinp   xp    reft  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
xinn   xn    divt  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
* Latch NMOS lengthened, their threshold spread was the largest left in the core
xlnp   sp    sn    xp    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58
xlnn   sn    sp    xn    VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.3   ad=0.87    as=0.87    pd=6.58   ps=6.58
xlpp   sp    sn    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xlpn   sn    sp    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
* Reset of all four nodes, minimum size
xrsp   sp    ck    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrsn   sn    ck    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrxp   xp    ck    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrxn   xn    ck    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ---- output buffers ---------------------------------------------------------
* Two stages keep the latch state off sp and sn, the first at minimum size. Driven
* straight from sp and sn, the NAND gates moved the threshold 2 ps with the
* previous decision.
xe1n   spb   sp    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xe1p   spb   sp    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xe2n   sps   spb   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xe2p   sps   spb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18   ps=3.18
xf1n   snb   sn    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xf1p   snb   sn    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xf2n   sns   snb   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xf2p   sns   snb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18   ps=3.18

* ---- SR latch ---------------------------------------------------------------
* NAND pair, sized for the pump inputs (about 5 fF each)
xu1n   BUP   sps   mup   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xu2n   mup   BDN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xu1p   BUP   sps   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xu2p   BUP   BDN   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xv1n   BDN   sns   mdn   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xv2n   mdn   BUP   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xv1p   BDN   sns   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
xv2p   BDN   BUP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88

* ---- wire loads -------------------------------------------------------------
* The pin loads also keep the 50 ohm test sources off a femtofarad node, where the
* trapezoidal steps failed at the ramp corners.
cw_refd  REFD  VSS 2f
cw_div   DIV   VSS 2f
cw_refb  refb  VSS 1f
cw_divb  divb  VSS 1f
cw_ref2  ref2  VSS 0.5f
cw_div2  div2  VSS 0.5f
cw_ref3  ref3  VSS 0.5f
cw_div3  div3  VSS 0.5f
cw_reft  reft  VSS 2f
cw_divt  divt  VSS 2f
cw_ckb   ckb   VSS 0.5f
cw_ckxb  ckxb  VSS 0.5f
cw_ck    ck    VSS 3f
cw_ckx   ckx   VSS 3f
cw_tail  tail  VSS 1f
cw_xp    xp    VSS 0.5f
cw_xn    xn    VSS 0.5f
cw_sp    sp    VSS 1f
cw_sn    sn    VSS 1f
cw_spb   spb   VSS 0.5f
cw_snb   snb   VSS 0.5f
cw_sps   sps   VSS 1f
cw_sns   sns   VSS 1f
cw_mup   mup   VSS 0.5f
cw_mdn   mdn   VSS 0.5f
cw_bup   BUP   VSS 1f
cw_bdn   BDN   VSS 1f
.ends bbpd
