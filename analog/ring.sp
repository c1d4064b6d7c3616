* ==============================================================================
* ring.sp              three-stage current-starved ring with band bank
* ==============================================================================
.subckt ring VDD VSS VCTRL IB B0 B1 B2 B3 EN CK

* ---- enable ------------------------------------------------------------------
* minimum inverter, it only drives switch gates
xenp     enb   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn     enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reference current -------------------------------------------------------
* fixed part, 4x the IB line's 10 uA, L=2 to match the bias block's diode
xfix     fixd  IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=16    l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
xfixen   pb    EN    fixd  VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tuning part: wide LVT device near threshold, so the resistor sets K_vco
xvti     pb    VCTRL vtis  VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58
xrvti    vtis  vtir  VSS  sky130_fd_pr__res_high_po w=0.35 l=17
* wide so that its drop adds little to the degeneration
xvtien   vtir  EN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- bias lines --------------------------------------------------------------
* LVT mirrors leave the V-to-I drain headroom at VCTRL = 1.3 V
xdio     pb    pb    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbp     nb    pb    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbn     nb    nb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58
* stop switches, minimum size
xpboff   pb    EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnboff   nb    enb   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- band select -------------------------------------------------------------
* a set bit opens its switches, so the frequency rises with the code
xselp0   sel0  B0    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln0   sel0  B0    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselp1   sel1  B1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln1   sel1  B1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselp2   sel2  B2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln2   sel2  B2    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselp3   sel3  B3    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln3   sel3  B3    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stage a -----------------------------------------------------------------
* starving devices carry 5.5x the reference, twice minimum length for flicker
xtopa    upa   pb    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=22    l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xbota    dna   nb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=11    l=0.3  ad=3.19 as=3.19 pd=22.58 ps=22.58
* inverter wide against the starving current, so the tuning current sets the delay
xinpa    a     c     upa   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinna    a     c     dna   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* binary bank, switches scaled with their capacitors
xcapa0   a     sa0   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xswa0    sa0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapa1   a     sa1   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.95
xswa1    sa1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapa2   a     sa2   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
xswa2    sa2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapa3   a     sa3   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=10.05
xswa3    sa3   sel3  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* first restorer inverter, repeated on every node for equal loads
xrpa     ra    a     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna     ra    a     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage b -----------------------------------------------------------------
* as stage a
xtopb    upb   pb    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=22    l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xbotb    dnb   nb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=11    l=0.3  ad=3.19 as=3.19 pd=22.58 ps=22.58
xinpb    b     a     upb   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinnb    b     a     dnb   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcapb0   b     sb0   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xswb0    sb0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapb1   b     sb1   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.95
xswb1    sb1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapb2   b     sb2   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
xswb2    sb2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapb3   b     sb3   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=10.05
xswb3    sb3   sel3  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrpb     rb    b     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb     rb    b     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage c -----------------------------------------------------------------
* as stage a
xtopc    upc   pb    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=22    l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xbotc    dnc   nb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=11    l=0.3  ad=3.19 as=3.19 pd=22.58 ps=22.58
xinpc    c     b     upc   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinnc    c     b     dnc   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcapc0   c     sc0   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xswc0    sc0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapc1   c     sc1   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.95
xswc1    sc1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapc2   c     sc2   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
xswc2    sc2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapc3   c     sc3   sky130_fd_pr__cap_mim_m3_1 w=4.95 l=10.05
xswc3    sc3   sel3  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrpc     rc    c     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnc     rc    c     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- plate shorts ------------------------------------------------------------
* A set bit shorts its capacitor's plates instead of leaving the lower plate afloat. A floating
* plate was pumped by the off switch's junction on every low swing and crept for microseconds,
* faster than the bang-bang loop can follow. Minimum size, since the short only tracks the swing.
xsha0    a     B0    sa0   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsha1    a     B1    sa1   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsha2    a     B2    sa2   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsha3    a     B3    sa3   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshb0    b     B0    sb0   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshb1    b     B1    sb1   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshb2    b     B2    sb2   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshb3    b     B3    sb3   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshc0    c     B0    sc0   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshc1    c     B1    sc1   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshc2    c     B2    sc2   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshc3    c     B3    sc3   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stop levels -------------------------------------------------------------
* EN low holds a = 0, b = 1, c = 0 with every starving device off, so CK = 0
xstopa   a     enb   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstopb   b     EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstopc   c     enb   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- restorer output ---------------------------------------------------------
* sized for the divider's clock input and the output buffer
xckp     CK    ra    VDD   VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckn     CK    ra    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- wire loads --------------------------------------------------------------
cw_a       a     VSS   3f
cw_b       b     VSS   3f
cw_c       c     VSS   3f
cw_upa     upa   VSS   0.5f
cw_upb     upb   VSS   0.5f
cw_upc     upc   VSS   0.5f
cw_dna     dna   VSS   0.5f
cw_dnb     dnb   VSS   0.5f
cw_dnc     dnc   VSS   0.5f
cw_pb      pb    VSS   5f
cw_nb      nb    VSS   5f
cw_enb     enb   VSS   4f
cw_sel0    sel0  VSS   3f
cw_sel1    sel1  VSS   3f
cw_sel2    sel2  VSS   3f
cw_sel3    sel3  VSS   3f
cw_sa0     sa0   VSS   0.5f
cw_sa1     sa1   VSS   0.5f
cw_sa2     sa2   VSS   0.5f
cw_sa3     sa3   VSS   0.5f
cw_sb0     sb0   VSS   0.5f
cw_sb1     sb1   VSS   0.5f
cw_sb2     sb2   VSS   0.5f
cw_sb3     sb3   VSS   0.5f
cw_sc0     sc0   VSS   0.5f
cw_sc1     sc1   VSS   0.5f
cw_sc2     sc2   VSS   0.5f
cw_sc3     sc3   VSS   0.5f
cw_fixd    fixd  VSS   1f
cw_vtis    vtis  VSS   1f
cw_vtir    vtir  VSS   0.5f
cw_ra      ra    VSS   1f
cw_rb      rb    VSS   0.5f
cw_rc      rc    VSS   0.5f
cw_ck      CK    VSS   3f
.ends ring
