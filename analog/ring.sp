* ==============================================================================
* ring.sp              three-stage lightly starved ring with band bank
* ==============================================================================
.subckt ring VDD VSS VCTRL VPROP IB B0 B1 B2 B3 EN CK

* ---- enable ------------------------------------------------------------------
* minimum inverter, it only drives switch gates
xenp     enb   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn     enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- fixed current -----------------------------------------------------------
* 8x the IB line's 10 uA, L=2 to match the bias block's diode. The diodes carry twice the
* stage copy's share, so their transconductance settles the 16 pF lines within 2 us of a cold start.
xfix     pfix  IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=32    l=2    ad=9.28 as=9.28 pd=64.58 ps=64.58
* Diodes at the starving devices' lengths, so each stage copy is a width ratio. Each diode and the
* copy are two devices of the stage units' earlier width, because a single device of twice the
* width sat 16 mV (PMOS) and 32 mV (NMOS) away and lowered the stages' fixed current.
xpfix0   pfix  pfix  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.1   l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpfix1   pfix  pfix  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.1   l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcopy0  nfix  pfix  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.1   l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpcopy1  nfix  pfix  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.1   l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnfix0   nfix  nfix  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfix1   nfix  nfix  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- fixed-line filters ------------------------------------------------------
* 2 Mohm and 16 pF, a 5 kHz corner, so IB's and the diodes' noise is 46 dB down at 1 MHz
xrpf     pfix  pfilt VSS  sky130_fd_pr__res_high_po w=0.35 l=2054
xrnf     nfix  nfilt VSS  sky130_fd_pr__res_high_po w=0.35 l=2054
xcpf0    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf1    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf2    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf3    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf4    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf5    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf6    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf7    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf8    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcpf9    pfilt VDD   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf0    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf1    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf2    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf3    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf4    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf5    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf6    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf7    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf8    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcnf9    nfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
* EN low shorts both filter resistors, so the lines settle in a few hundred ns while the ring
* is stopped. EN must stay low until the bias block has settled, since the filter's own time
* constant is about 30 us. Each short is a transmission gate of LVT devices, because either
* device alone stops a body-affected threshold short of a line that sits near mid-supply.
* Wide enough that the tail follows the diodes' own 160 ns, and their channel charge on
* release is a few fC, under 0.3 mV on 16 pF.
xspfn    pfilt enb   pfix  VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspfp    pfilt EN    pfix  VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnfn    nfilt enb   nfix  VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnfp    nfilt EN    nfix  VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- tuning converters -------------------------------------------------------
* wide LVT device near weak inversion, so the degeneration sets kappa
xcv      ptun  VCTRL cvs   VSS  sky130_fd_pr__nfet_01v8_lvt w=400   l=0.5  ad=116 as=116 pd=800.58 ps=800.58
* five units in parallel, about 1.2 kohm
xrcv0    cvs   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrcv1    cvs   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrcv2    cvs   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrcv3    cvs   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrcv4    cvs   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
* VPROP input: 1/50 of the VCTRL device at the same current density, and ten of the same
* units in series, so kappa_P/kappa is the resistor ratio of 1/50
xpv      ptun  VPROP pvs0  VSS  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpv0    pvs0  pvs1  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv1    pvs1  pvs2  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv2    pvs2  pvs3  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv3    pvs3  pvs4  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv4    pvs4  pvs5  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv5    pvs5  pvs6  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv6    pvs6  pvs7  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv7    pvs7  pvs8  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv8    pvs8  pvs9  VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
xrpv9    pvs9  VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=11.6
* 12 fF across the degeneration puts a zero near the tuning diode's pole, so the ring's step
* follows VPROP within the REF cycle. Without it the step under alternating decisions read 2 to 7%
* under the static kappa_P, the most at ss and 125 C, where ptun is slowest
xclead   pvs0  VSS   sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* Only the top starving devices are tuned, so this diode is the one mirror device between the
* converters and the stages. Each stage copies 0.67 of its current.
xptun    ptun  ptun  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=36    l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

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
* supply switch, opened by EN low, wide so that it drops about 50 mV
xena     vpa   enb   VDD   VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* fixed part on the filtered lines, tuning part on the converter line, which bypasses
* the filter so the loop sees no new pole
xtfa     upa   pfilt vpa   VDD  sky130_fd_pr__pfet_01v8_lvt w=6.45  l=0.35 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
xtta     upa   ptun  vpa   VDD  sky130_fd_pr__pfet_01v8_lvt w=24.2  l=0.35 ad=7.018 as=7.018 pd=48.98 ps=48.98
xbfa     dna   nfilt VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=6.2   l=0.3  ad=1.798 as=1.798 pd=12.98 ps=12.98
* inverter wide against the starving current, so the starving current sets the delay
xinpa    a     c     upa   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinna    a     c     dna   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* binary bank of 18 fF units, switches scaled with their capacitors
xcapa0   a     sa0   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xswa0    sa0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapa1   a     sa1   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=6.02
xswa1    sa1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapa2   a     sa2   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02
xswa2    sa2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapa3   a     sa3   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=12.04
xswa3    sa3   sel3  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* first restorer inverter, repeated on every node for equal loads
xrpa     ra    a     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna     ra    a     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage b -----------------------------------------------------------------
* as stage a, with the supply switch held on for equal stage delays
xenb     vpb   VSS   VDD   VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtfb     upb   pfilt vpb   VDD  sky130_fd_pr__pfet_01v8_lvt w=6.45  l=0.35 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
xttb     upb   ptun  vpb   VDD  sky130_fd_pr__pfet_01v8_lvt w=24.2  l=0.35 ad=7.018 as=7.018 pd=48.98 ps=48.98
xbfb     dnb   nfilt VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=6.2   l=0.3  ad=1.798 as=1.798 pd=12.98 ps=12.98
xinpb    b     a     upb   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinnb    b     a     dnb   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcapb0   b     sb0   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xswb0    sb0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapb1   b     sb1   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=6.02
xswb1    sb1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapb2   b     sb2   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02
xswb2    sb2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapb3   b     sb3   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=12.04
xswb3    sb3   sel3  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrpb     rb    b     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb     rb    b     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage c -----------------------------------------------------------------
* as stage a, with the supply switch held on for equal stage delays
xenc     vpc   VSS   VDD   VDD  sky130_fd_pr__pfet_01v8     w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtfc     upc   pfilt vpc   VDD  sky130_fd_pr__pfet_01v8_lvt w=6.45  l=0.35 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
xttc     upc   ptun  vpc   VDD  sky130_fd_pr__pfet_01v8_lvt w=24.2  l=0.35 ad=7.018 as=7.018 pd=48.98 ps=48.98
xbfc     dnc   nfilt VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=6.2   l=0.3  ad=1.798 as=1.798 pd=12.98 ps=12.98
xinpc    c     b     upc   VDD  sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinnc    c     b     dnc   VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcapc0   c     sc0   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xswc0    sc0   sel0  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapc1   c     sc1   sky130_fd_pr__cap_mim_m3_1 w=3.01 l=6.02
xswc1    sc1   sel1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcapc2   c     sc2   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02
xswc2    sc2   sel2  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcapc3   c     sc3   sky130_fd_pr__cap_mim_m3_1 w=6.02 l=12.04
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

* ---- stop level --------------------------------------------------------------
* EN low opens stage a's supply and holds a = 0, so b = 1, c = 0 and CK = 0 with no current
xstop    a     enb   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
cw_vpa     vpa   VSS   1f
cw_vpb     vpb   VSS   1f
cw_vpc     vpc   VSS   1f
cw_pfix    pfix  VSS   2f
cw_nfix    nfix  VSS   2f
cw_pfilt   pfilt VSS   5f
cw_nfilt   nfilt VSS   5f
cw_ptun    ptun  VSS   5f
cw_cvs     cvs   VSS   2f
cw_pvs0    pvs0  VSS   1f
cw_enb     enb   VSS   4f
cw_sel0    sel0  VSS   3f
cw_sel1    sel1  VSS   3f
cw_sel2    sel2  VSS   3f
cw_sel3    sel3  VSS   3f
cw_ra      ra    VSS   1f
cw_rb      rb    VSS   0.5f
cw_rc      rc    VSS   0.5f
cw_CK      CK    VSS   3f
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
.ends ring
