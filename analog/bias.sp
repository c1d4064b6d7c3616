* ==============================================================================
* bias.sp              beta-multiplier reference and preset level divider
* ==============================================================================

.subckt bias VDD VSS EN IREF VMID VLO VHI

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

* ---- level divider -----------------------------------------------------------
* Ratiometric to VDD (0.361, 0.472 and 0.583 of VDD), 90 uA at tt. The Thevenin
* resistance of about 4.9 kohm at each tap is what the lf preset settles through.
xpdiv  top  enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtop  top  VHI  VSS sky130_fd_pr__res_high_po w=0.69 l=16.23
xrhm   VHI  VMID VSS sky130_fd_pr__res_high_po w=0.69 l=3.645
xrml   VMID VLO  VSS sky130_fd_pr__res_high_po w=0.69 l=3.645
xrbot  VLO  VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=14.36
cw_top top VSS 2f

.ends bias
