* ==============================================================================
* pfd.sp               three-state phase-frequency detector
* ==============================================================================

* ---- edge flip-flop ----------------------------------------------------------
* Rising-edge flip-flop with D tied high and an asynchronous reset. armed is
* precharged while CK is low and RST is low, and the CK edge then pulls qb low.
* RST clears armed, which sets qb high through xpset. The half-latch keeper
* holds qb while Q is low and CK is low, when nothing else drives it.
.subckt pfd_edge VDD VSS CK RST Q
xpre1  stack  RST   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpre2  armed  CK    stack VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xclr   armed  RST   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpset  qb     armed VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnarm  qb     armed foot  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnck   foot   CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* Keeper, weak against the stacked pull-down
xkeep  qb     Q     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output drives the pump input and the reset NAND
xpq    Q      qb    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnq    Q      qb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
cw_stack stack VSS 0.5f
cw_armed armed VSS 1f
cw_foot  foot  VSS 0.5f
cw_qb    qb    VSS 1f
.ends pfd_edge

* ---- inverter of the reset delay ---------------------------------------------
* Long channels set about 100 ps a stage at ff.
.subckt pfd_delay VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pfd_delay

.subckt pfd VDD VSS REFD DIV EN PUP PDN

* ---- flip-flops --------------------------------------------------------------
xup    VDD VSS REFD rst PUP pfd_edge
xdn    VDD VSS DIV  rst PDN pfd_edge

* ---- reset -------------------------------------------------------------------
* both = NAND(PUP, PDN), delayed by two stages (at least 150 ps at ff), then
* RST = NAND(late, EN), so EN low holds RST high and both outputs low.
xpb1   both  PUP  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2   both  PDN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1   both  PUP  mid1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2   mid1  PDN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1    VDD VSS both  tap   pfd_delay
xd2    VDD VSS tap   late  pfd_delay
xpr1   rst   late VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2   rst   EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1   rst   late mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2   mid2  EN   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_both both VSS 1f
cw_mid1 mid1 VSS 0.5f
cw_tap  tap  VSS 1f
cw_late late VSS 1f
cw_mid2 mid2 VSS 0.5f
cw_rst  rst  VSS 3f

.ends pfd
