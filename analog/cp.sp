* ==============================================================================
* cp.sp                steering charge pump with replica matching
* ==============================================================================
.subckt cp VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 IREF VCTRL

* ---- mode and code logic -------------------------------------------------------
* minimum gates, they drive only switch gates
xacqinvn       acq_bar       ACQ           VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xacqinvp       acq_bar       ACQ           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc5invn        c5_bar        C5            VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5invp        c5_bar        C5            VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc6invn        c6_bar        C6            VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6invp        c6_bar        C6            VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ACQ selects the detector that steers the tracking units
xupsel1n       up_sel        ACQ           PUP           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupsel1p       up_sel        acq_bar       PUP           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupsel0n       up_sel        acq_bar       BUP           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupsel0p       up_sel        ACQ           BUP           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupinv1n       up_bar        up_sel        VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupinv1p       up_bar        up_sel        VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupinv2n       up            up_bar        VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupinv2p       up            up_bar        VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnsel1n       down_sel      ACQ           PDN           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnsel1p       down_sel      acq_bar       PDN           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnsel0n       down_sel      acq_bar       BDN           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnsel0p       down_sel      ACQ           BDN           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdninv1n       down_bar      down_sel      VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdninv1p       down_bar      down_sel      VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdninv2n       down          down_bar      VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdninv2p       down          down_bar      VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* acquisition units follow PUP and PDN only while ACQ is high
xaupnandna     acq_up_bar    ACQ           acq_up_stack  VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaupnandnb     acq_up_stack  PUP           VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaupnandpa     acq_up_bar    ACQ           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaupnandpb     acq_up_bar    PUP           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaupinvn       acq_up        acq_up_bar    VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaupinvp       acq_up        acq_up_bar    VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xadnnandna     acq_dn_bar    ACQ           acq_dn_stack  VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xadnnandnb     acq_dn_stack  PDN           VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xadnnandpa     acq_dn_bar    ACQ           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xadnnandpb     acq_dn_bar    PDN           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xadninvn       acq_dn        acq_dn_bar    VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadninvp       acq_dn        acq_dn_bar    VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- reference division --------------------------------------------------------
* same size as the bias block's diode, so it copies the full 10 uA
xrefcopy       ref_gate      IREF          VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15:1 in identical units gives 0.67 uA into the range diode
xrefdiode      ref_gate      ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
xrefout        range_gate    ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- range diode ---------------------------------------------------------------
* units of the mantissa's LSB, 2 + 5 C5' + 22 C6' + 55 C5'C6' of them, so K_r = 1, 3.5, 12, 42
* tops at L = 0.5 hold each bottom near 0.15 V, saturated in weak inversion. Minimum-length
* tops left it at 35 mV, where the unit's current followed its drain voltage
xrng3b         rng3_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xrng3t         range_gate    range_gate    rng3_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xrng2b         rng2_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xrng2t         rng2_drain    range_gate    rng2_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xrng1b         rng1_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22
xrng1t         rng1_drain    range_gate    rng1_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22
xrng0b         rng0_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=55
xrng0t         rng0_drain    range_gate    rng0_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=55
* drain switches carry no more than 0.67 uA, minimum size
xrng2sw        range_gate    c5_bar        rng2_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrng1sw        range_gate    c6_bar        rng1_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrng0sw5       range_gate    c5_bar        rng0_link     VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrng0sw6       rng0_link     c6_bar        rng0_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- mantissa ------------------------------------------------------------------
* binary copies of the range unit pull I_R = M I_unit out of the master diode
xbit0b         bit0_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0t         bit0_drain    range_gate    bit0_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit1b         bit1_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xbit1t         bit1_drain    range_gate    bit1_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xbit2b         bit2_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xbit2t         bit2_drain    range_gate    bit2_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xbit3b         bit3_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xbit3t         bit3_drain    range_gate    bit3_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xbit4b         bit4_mid      range_gate    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xbit4t         bit4_drain    range_gate    bit4_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xbit0sw        bias_p        C0            bit0_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1sw        bias_p        C1            bit1_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2sw        bias_p        C2            bit2_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3sw        bias_p        C3            bit3_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4sw        bias_p        C4            bit4_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bias lines ----------------------------------------------------------------
* master diode of 40 units, so each unit carries I_R / 40 (0.2 nA to 240 nA)
xbiaspb        bias_p_mid    bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40
xbiaspt        bias_p        bias_p        bias_p_mid    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=40
* 20 units feed the nmos diode of 20 units, the same I_R / 40 a unit
xcopynb        copyn_mid     bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
xcopynt        bias_n        bias_p        copyn_mid     VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=20
xbiasnb        bias_n_mid    bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
xbiasnt        bias_n        bias_n        bias_n_mid    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=20
* hvt bottoms under std tops keep the pmos bottom 0.15 to 0.3 V from VDD, so tops stay
* saturated up to VCTRL = 1.3 V at 1.71 V

* ---- replica and matching amplifier --------------------------------------------
* one unit each way, through the same tops as the output units
xrepupb        rep_up_mid    bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepupt        replica       casc_p        rep_up_mid    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrepdnb        rep_dn_mid    bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepdnt        replica       casc_n        rep_dn_mid    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* slows the replica node so the loop's pole at bias_n comes well above its crossover
xcrep          replica       VSS           sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* tails of 8 units, I_R / 5 each, so the correction range follows the code
xmtnb          match_tn_mid  bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmtnt          match_tail_n  bias_n        match_tn_mid  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=8
xmtpb          match_tp_mid  bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xmtpt          match_tail_p  bias_p        match_tp_mid  VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
* complementary lvt pairs cover VCTRL 0.4 to 1.3 V at 1.71 V and ss
xmnx           match_fp1     replica       match_tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnv           match_fp2     VCTRL         match_tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx           match_fn1     replica       match_tail_p  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpv           match_fn3     VCTRL         match_tail_p  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
* folds return both sides of each pair to bias_n, so each pair is balanced at zero input
xmfp1d         match_fp1     match_fp1     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp1c         bias_n        match_fp1     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp2d         match_fp2     match_fp2     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp2c         match_fn1     match_fp2     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn1d         match_fn1     match_fn1     VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn1c         bias_n        match_fn1     VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn3d         match_fn3     match_fn3     VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn3c         match_fp1     match_fn3     VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- cascode gate buffers ------------------------------------------------------
* the switched tops take their on level from these followers, not from the bias lines, because
* charging the top gates at 50 MHz draws about 100 nA, as much as the bias lines carry
xcascptail     casc_p_tail   ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xcascpin       casc_p_mir    bias_p        casc_p_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascpfb       casc_p        casc_p        casc_p_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascpmd       casc_p_mir    casc_p_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascpmo       casc_p        casc_p_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xccascp        casc_p        VDD           sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcascntail     casc_n_tail   ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xcascnin       casc_n_mir    bias_n        casc_n_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascnfb       casc_n        casc_n        casc_n_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascnmd       casc_n_mir    casc_n_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascnmo       casc_n        casc_n_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xccascn        casc_n        VSS           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- tracking units ------------------------------------------------------------
* the unit's bottom never switches, its current goes to VCTRL or to dump through one of two
* tops in weak inversion, which carry almost no channel charge
xupb           up_mid        bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
xuptv          VCTRL         gate_up_v     up_mid        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuptd          dump          gate_up_d     up_mid        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnb           dn_mid        bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xdntv          VCTRL         gate_dn_v     dn_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdntd          dump          gate_dn_d     dn_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* top gates switch between the cascode level and the rail
xgupvn         gate_up_v     up            casc_p        VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgupvp         gate_up_v     up_bar        casc_p        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgupvoff       gate_up_v     up            VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgupdn         gate_up_d     up_bar        casc_p        VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgupdp         gate_up_d     up            casc_p        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgupdoff       gate_up_d     up_bar        VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdnvn         gate_dn_v     down          casc_n        VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdnvp         gate_dn_v     down_bar      casc_n        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgdnvoff       gate_dn_v     down_bar      VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdndn         gate_dn_d     down_bar      casc_n        VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdndp         gate_dn_d     down          casc_n        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgdndoff       gate_dn_d     down          VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each top's gate step reaches its drain through the overlap, about 70 aC against 80 aC of
* signal at 4 nA. Shorted devices on the opposite gate cancel it, sized by transient at tt
xupcomp        VCTRL         gate_up_d     VCTRL         VDD  sky130_fd_pr__pfet_01v8      w=0.48  l=0.25  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xdncomp        VCTRL         gate_dn_d     VCTRL         VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78
xupcompd       dump          gate_up_v     dump          VDD  sky130_fd_pr__pfet_01v8      w=0.48  l=0.25  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xdncompd       dump          gate_dn_v     dump          VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---- acquisition bias ----------------------------------------------------------
* 8 master units give I_R / 5, scaled 37.5 times in the acquisition units: 300 times the unit
xacopyb        acopy_mid     bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xacopyt        acq_copy      bias_p        acopy_mid     VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
xacopysw       acq_bias_n    ACQ           acq_copy      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanb           an_mid        acq_bias_n    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xant           acq_bias_n    acq_bias_n    an_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xaxb           ax_mid        acq_bias_n    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xaxt           acq_bias_p    acq_bias_n    ax_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xapb           ap_mid        acq_bias_p    VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xapt           acq_bias_p    acq_bias_p    ap_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* units off while ACQ is low. Long pull-up, a minimum-length one leaks 16 nA at ff and 125 C
xanoff         acq_bias_n    acq_bar       VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapoff         acq_bias_p    ACQ           VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- acquisition units ---------------------------------------------------------
* 150 units each way, tops at twice the unit density
xaupb          aup_mid       acq_bias_p    VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=150
xaupt          aup_out       acq_bias_p    aup_mid       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=75
xadnb          adn_mid       acq_bias_n    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=150
xadnt          adn_out       acq_bias_n    adn_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75
* switches for 20 uA
xaupsv         VCTRL         acq_up_bar    aup_out       VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xaupsd         dump          acq_up        aup_out       VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xadnsv         VCTRL         acq_dn        adn_out       VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xadnsd         dump          acq_dn_bar    adn_out       VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- dump buffer ---------------------------------------------------------------
* 2.5 uA tails in tracking, 40 uA more while ACQ is high to take the acquisition currents
xbtn           buf_tail_n    IREF          VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtna          buf_tn_acq    IREF          VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xbtnsw         buf_tail_n    ACQ           buf_tn_acq    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtp           buf_tail_p    ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xbtpa          buf_tp_acq    ref_gate      VDD           VDD  sky130_fd_pr__pfet_01v8      w=4     l=4     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60
xbtpsw         buf_tail_p    acq_bar       buf_tp_acq    VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
* two unity-gain 5T stages in parallel, their outputs at the input level keep both saturated
xbn1           buf_mir_p     VCTRL         buf_tail_n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2           dump          dump          buf_tail_n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1           buf_mir_p     buf_mir_p     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2           dump          buf_mir_p     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp3           buf_mir_n     VCTRL         buf_tail_p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5   ad=4.64 as=4.64 pd=32.58 ps=32.58
xbp4           dump          dump          buf_tail_p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5   ad=4.64 as=4.64 pd=32.58 ps=32.58
xbn3           buf_mir_n     buf_mir_n     VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn4           dump          buf_mir_n     VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds dump through the short acquisition pulses
xcdump         dump          VSS           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- wire loads ----------------------------------------------------------------
* 0.5 fF inside a stack, 1 to 2 fF between neighbours, 3 to 5 fF on lines across the block
cw_acq_bar            acq_bar       VSS 2f
cw_c5_bar             c5_bar        VSS 2f
cw_c6_bar             c6_bar        VSS 2f
cw_up_sel             up_sel        VSS 1f
cw_up_bar             up_bar        VSS 2f
cw_up                 up            VSS 2f
cw_down_sel           down_sel      VSS 1f
cw_down_bar           down_bar      VSS 2f
cw_down               down          VSS 2f
cw_acq_up_bar         acq_up_bar    VSS 2f
cw_acq_up_stack       acq_up_stack  VSS 0.5f
cw_acq_up             acq_up        VSS 2f
cw_acq_dn_bar         acq_dn_bar    VSS 2f
cw_acq_dn_stack       acq_dn_stack  VSS 0.5f
cw_acq_dn             acq_dn        VSS 2f
cw_ref_gate           ref_gate      VSS 4f
cw_range_gate         range_gate    VSS 4f
cw_rng3_mid           rng3_mid      VSS 0.5f
cw_rng2_mid           rng2_mid      VSS 0.5f
cw_rng2_drain         rng2_drain    VSS 1f
cw_rng1_mid           rng1_mid      VSS 0.5f
cw_rng1_drain         rng1_drain    VSS 1f
cw_rng0_mid           rng0_mid      VSS 0.5f
cw_rng0_drain         rng0_drain    VSS 1f
cw_rng0_link          rng0_link     VSS 0.5f
cw_bit0_mid           bit0_mid      VSS 0.5f
cw_bit0_drain         bit0_drain    VSS 1f
cw_bit1_mid           bit1_mid      VSS 0.5f
cw_bit1_drain         bit1_drain    VSS 1f
cw_bit2_mid           bit2_mid      VSS 0.5f
cw_bit2_drain         bit2_drain    VSS 1f
cw_bit3_mid           bit3_mid      VSS 0.5f
cw_bit3_drain         bit3_drain    VSS 1f
cw_bit4_mid           bit4_mid      VSS 0.5f
cw_bit4_drain         bit4_drain    VSS 1f
cw_bias_p             bias_p        VSS 5f
cw_bias_p_mid         bias_p_mid    VSS 0.5f
cw_copyn_mid          copyn_mid     VSS 0.5f
cw_bias_n             bias_n        VSS 5f
cw_bias_n_mid         bias_n_mid    VSS 0.5f
cw_rep_up_mid         rep_up_mid    VSS 0.5f
cw_replica            replica       VSS 2f
cw_casc_p             casc_p        VSS 4f
cw_rep_dn_mid         rep_dn_mid    VSS 0.5f
cw_casc_n             casc_n        VSS 4f
cw_match_tn_mid       match_tn_mid  VSS 0.5f
cw_match_tail_n       match_tail_n  VSS 1f
cw_match_tp_mid       match_tp_mid  VSS 0.5f
cw_match_tail_p       match_tail_p  VSS 1f
cw_match_fp1          match_fp1     VSS 1f
cw_match_fp2          match_fp2     VSS 1f
cw_match_fn1          match_fn1     VSS 1f
cw_match_fn3          match_fn3     VSS 1f
cw_casc_p_tail        casc_p_tail   VSS 1f
cw_casc_p_mir         casc_p_mir    VSS 1f
cw_casc_n_tail        casc_n_tail   VSS 1f
cw_casc_n_mir         casc_n_mir    VSS 1f
cw_up_mid             up_mid        VSS 0.5f
cw_gate_up_v          gate_up_v     VSS 1f
cw_dump               dump          VSS 5f
cw_gate_up_d          gate_up_d     VSS 1f
cw_dn_mid             dn_mid        VSS 0.5f
cw_gate_dn_v          gate_dn_v     VSS 1f
cw_gate_dn_d          gate_dn_d     VSS 1f
cw_acopy_mid          acopy_mid     VSS 0.5f
cw_acq_copy           acq_copy      VSS 1f
cw_acq_bias_n         acq_bias_n    VSS 3f
cw_an_mid             an_mid        VSS 0.5f
cw_ax_mid             ax_mid        VSS 0.5f
cw_acq_bias_p         acq_bias_p    VSS 3f
cw_ap_mid             ap_mid        VSS 0.5f
cw_aup_mid            aup_mid       VSS 0.5f
cw_aup_out            aup_out       VSS 1f
cw_adn_mid            adn_mid       VSS 0.5f
cw_adn_out            adn_out       VSS 1f
cw_buf_tail_n         buf_tail_n    VSS 1f
cw_buf_tn_acq         buf_tn_acq    VSS 1f
cw_buf_tail_p         buf_tail_p    VSS 1f
cw_buf_tp_acq         buf_tp_acq    VSS 1f
cw_buf_mir_p          buf_mir_p     VSS 1f
cw_buf_mir_n          buf_mir_n     VSS 1f
.ends cp
