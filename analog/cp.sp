* ==============================================================================
* cp.sp                two-path steering charge pump
* ==============================================================================

* ---- logic cells ---------------------------------------------------------------
* minimum gates, they drive only switch gates
.subckt cp_inv VDD VSS A Y
xn             Y             A             VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp             Y             A             VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y           Y             VSS 2f
.ends cp_inv

.subckt cp_nand VDD VSS A B Y
xna            Y             A             stack         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb            stack         B             VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa            Y             A             VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb            Y             B             VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_stack       stack         VSS 0.5f
cw_y           Y             VSS 2f
.ends cp_nand

.subckt cp_nor VDD VSS A B Y
xna            Y             A             VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb            Y             B             VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa            stack         A             VDD           VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb            Y             B             stack         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_stack       stack         VSS 0.5f
cw_y           Y             VSS 2f
.ends cp_nor

* ---- top gate drivers ----------------------------------------------------------
* a pmos top's gate goes to the cascode level while ON is high and to VDD otherwise
.subckt cp_gate_p VDD VSS ON ONB CASC G
xn             G             ON            CASC          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp             G             ONB           CASC          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long pull-up, a short one leaks into the cascode line at ff and 125 C
xoff           G             ON            VDD           VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_g           G             VSS 1f
.ends cp_gate_p

* an nmos top's gate goes to the cascode level while ON is high and to VSS otherwise
.subckt cp_gate_n VDD VSS ON ONB CASC G
xn             G             ON            CASC          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp             G             ONB           CASC          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff           G             ONB           VSS           VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_g           G             VSS 1f
.ends cp_gate_n

* ==============================================================================
.subckt cp VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 C7 C8 ISC VCTRL VINT VPROP

* ---- mode logic ----------------------------------------------------------------
* tracking decisions count only while ACQ is low, the detector's only while it is high
xacqinv        VDD VSS ACQ         acq_bar                cp_inv
xtunand        VDD VSS BUP acq_bar tup_bar                cp_nand
xtuinv         VDD VSS tup_bar     tup                    cp_inv
xtdnand        VDD VSS BDN acq_bar tdn_bar                cp_nand
xtdinv         VDD VSS tdn_bar     tdn                    cp_inv
xaunand        VDD VSS PUP ACQ     aup_bar                cp_nand
xauinv         VDD VSS aup_bar     aup                    cp_inv
xadnand        VDD VSS PDN ACQ     adn_bar                cp_nand
xadinv         VDD VSS adn_bar     adn                    cp_inv
* a proportional unit dumps unless it drives VPROP or VCTRL
xpudnor        VDD VSS tup aup     pud                    cp_nor
xpudinv        VDD VSS pud         pud_bar                cp_inv
xpddnor        VDD VSS tdn adn     pdd                    cp_nor
xpddinv        VDD VSS pdd         pdd_bar                cp_inv
xc6inv         VDD VSS C6          c6_bar                 cp_inv
xc7inv         VDD VSS C7          c7_bar                 cp_inv
xc8inv         VDD VSS C8          c8_bar                 cp_inv

* ---- mantissa ------------------------------------------------------------------
* the ISC copy is the bias block's diode, 10 uA at tt, split into 625 units of 16 nA
xisccopy       man_ref       ISC           VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xmanref        man_ref       man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=625
* ---- mantissa start-up ---------------------------------------------------------
* From a cold start the one ISC copy alone pulls the 130 pF line down at 0.08 V/us. A sense copy of
* 62 units is compared with a stack of eight ISC copies (0.101 to 0.108 of ISC); while it carries
* less, eight times the difference, less a second stack's current, drives a pull-down of six units
* on the line. The drive fades out as the line's units reach 0.89 to 0.95 of their settled current,
* and the second stack then empties the pull-down's gate, so nothing is left on the line. Six
* units slew the line at about 2 V/us, and twenty overshot it by 0.13 V at tt
xsusense       su_sense      man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=62
xsuref0        su_sense      ISC           xsuref_s0     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref1        xsuref_s0     ISC           xsuref_s1     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref2        xsuref_s1     ISC           xsuref_s2     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref3        xsuref_s2     ISC           xsuref_s3     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref4        xsuref_s3     ISC           xsuref_s4     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref5        xsuref_s4     ISC           xsuref_s5     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref6        xsuref_s5     ISC           xsuref_s6     VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuref7        xsuref_s6     ISC           VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
* hvt, so the diode's leakage at the sense copy's triode level stays far below 1% of ISC at 125 C
xsudiode       su_sense      su_sense      VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
xsumirror      su_pull       su_sense      VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xsubleed0      su_pull       ISC           xsubleed_s0   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed1      xsubleed_s0   ISC           xsubleed_s1   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed2      xsubleed_s1   ISC           xsubleed_s2   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed3      xsubleed_s2   ISC           xsubleed_s3   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed4      xsubleed_s3   ISC           xsubleed_s4   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed5      xsubleed_s4   ISC           xsubleed_s5   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed6      xsubleed_s5   ISC           xsubleed_s6   VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubleed7      xsubleed_s6   ISC           VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsupulld       su_pull       su_pull       VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58
xsupull        man_ref       su_pull       VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* binary copies sum I_M = m x 16 nA into the range diode
xman0          man0_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
xman1          man1_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xman2          man2_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xman3          man3_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xman4          man4_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xman5          man5_drain    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
* drain switches carry at most 0.5 uA, minimum size
xman0sw        man0_drain    C0            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman1sw        man1_drain    C1            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman2sw        man2_drain    C2            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman3sw        man3_drain    C3            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman4sw        man4_drain    C4            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman5sw        man5_drain    C5            rng_gate      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- range diode ---------------------------------------------------------------
* 2^(7-r) units take I_M, written with b = not C6..C8 as
* (1 + b6)(1 + 3 b7)(1 + 15 b8) = 1 + b6 + 3 b7 + 15 b8 + 3 b6 b7 + 15 b6 b8 + 45 b7 b8 + 45 b6 b7 b8.
* Tops at l=0.5 hold every bottom near the same drain voltage as the output units
xrga0b         rga0_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrga0t         rng_gate      rng_gate      rga0_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrga1b         rga1_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrga1t         rga1_drain    rng_gate      rga1_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrga2b         rga2_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xrga2t         rga2_drain    rng_gate      rga2_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xrga3b         rga3_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
xrga3t         rga3_drain    rng_gate      rga3_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
xrga4b         rga4_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xrga4t         rga4_drain    rng_gate      rga4_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xrga5b         rga5_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
xrga5t         rga5_drain    rng_gate      rga5_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
xrga6b         rga6_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45
xrga6t         rga6_drain    rng_gate      rga6_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45
xrga7b         rga7_mid      rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45
xrga7t         rga7_drain    rng_gate      rga7_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45
* series switches form the products, each carries at most 1 uA
xrga1sw        rng_gate      c6_bar        rga1_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga2sw        rng_gate      c7_bar        rga2_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga3sw        rng_gate      c8_bar        rga3_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga4sw6       rng_gate      c6_bar        rga4_link     VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga4sw7       rga4_link     c7_bar        rga4_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga5sw6       rng_gate      c6_bar        rga5_link     VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga5sw8       rga5_link     c8_bar        rga5_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga6sw7       rng_gate      c7_bar        rga6_link     VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga6sw8       rga6_link     c8_bar        rga6_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga7sw6       rng_gate      c6_bar        rga7_link1    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga7sw7       rga7_link1    c7_bar        rga7_link2    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrga7sw8       rga7_link2    c8_bar        rga7_drain    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 output units give I_C = I_M x 2^r / 16 = 1 nA x m x 2^r
xrgob          rgo_mid       rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xrgot          bias_p        rng_gate      rgo_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* ---- bias lines ----------------------------------------------------------------
* master diode of 10 units, so a unit carries I_I = I_C / 10 (3.2 nA to 0.81 uA)
xbiaspb        bias_p_mid    bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xbiaspt        bias_p        bias_p        bias_p_mid    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
* 10 units feed the nmos diode of 10 units, the same I_I a unit
xcopynb        copyn_mid     bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
xcopynt        bias_n        bias_p        copyn_mid     VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
xbiasnb        bias_n_mid    bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
xbiasnt        bias_n        bias_n        bias_n_mid    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=10
* hvt bottoms under std tops keep the pmos bottom 0.15 to 0.3 V from VDD, so tops stay
* saturated up to VINT = 1.3 V at 1.71 V

* ---- replica and matching amplifier --------------------------------------------
* one unit each way, through the same tops as the output units
xrepupb        rep_up_mid    bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepupt        replica       casc_p        rep_up_mid    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrepdnb        rep_dn_mid    bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepdnt        replica       casc_n        rep_dn_mid    VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* slows the replica node so the loop's pole at bias_n comes well above its crossover
xcrep          replica       VSS           sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* tails of 8 units, 8 I_I each, so the correction range follows the code
xmtnb          match_tn_mid  bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmtnt          match_tail_n  bias_n        match_tn_mid  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=8
xmtpb          match_tp_mid  bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xmtpt          match_tail_p  bias_p        match_tp_mid  VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
* complementary lvt pairs cover VINT 0.4 to 1.3 V at 1.71 V and ss
xmnx           match_fp1     replica       match_tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnv           match_fp2     VINT          match_tail_n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx           match_fn1     replica       match_tail_p  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpv           match_fn3     VINT          match_tail_p  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xcascptail     casc_p_tail   man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
xcascpin       casc_p_mir    bias_p        casc_p_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascpfb       casc_p        casc_p        casc_p_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascpmd       casc_p_mir    casc_p_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascpmo       casc_p        casc_p_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xccascp        casc_p        VDD           sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcascntail     casc_n_tail   man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
xcascnin       casc_n_mir    bias_n        casc_n_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascnfb       casc_n        casc_n        casc_n_tail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascnmd       casc_n_mir    casc_n_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascnmo       casc_n        casc_n_mir    VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xccascn        casc_n        VSS           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- integral units ------------------------------------------------------------
* the unit's bottom never switches, its current goes to VINT or to dump through one of two
* tops in weak inversion, which carry almost no channel charge
xupb           up_mid        bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58
xuptv          VINT          gate_up_v     up_mid        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuptd          dump          gate_up_d     up_mid        VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnb           dn_mid        bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xdntv          VINT          gate_dn_v     dn_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdntd          dump          gate_dn_d     dn_mid        VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xgupv          VDD VSS tup     tup_bar  casc_p  gate_up_v  cp_gate_p
xgupd          VDD VSS tup_bar tup      casc_p  gate_up_d  cp_gate_p
xgdnv          VDD VSS tdn     tdn_bar  casc_n  gate_dn_v  cp_gate_n
xgdnd          VDD VSS tdn_bar tdn      casc_n  gate_dn_d  cp_gate_n
* the two tops' gate steps reach VINT through their overlaps, about 190 aC an edge against 64 aC
* of signal at the lowest code. Shorted devices on the opposite gates cancel it. They are hvt and
* lvt so that neither inverts anywhere in VINT 0.4 to 1.3 V, and 0.57 of the tops' width
xupcomp        VINT          gate_up_d     VINT          VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.48  l=0.25  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xdncomp        VINT          gate_dn_d     VINT          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78
xupcompd       dump          gate_up_v     dump          VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.48  l=0.25  ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xdncompd       dump          gate_dn_v     dump          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---- integral dump buffer ------------------------------------------------------
* 2.5 uA tails, copies of the ISC line and of the mantissa reference
xbtn           buf_tail_n    ISC           VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtp           buf_tail_p    man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=160
* two unity-gain 5T stages in parallel, their outputs at the input level keep both saturated
xbn1           buf_mir_p     VINT          buf_tail_n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2           dump          dump          buf_tail_n    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1           buf_mir_p     buf_mir_p     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2           dump          buf_mir_p     VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp3           buf_mir_n     VINT          buf_tail_p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5   ad=4.64 as=4.64 pd=32.58 ps=32.58
xbp4           dump          dump          buf_tail_p    VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5   ad=4.64 as=4.64 pd=32.58 ps=32.58
xbn3           buf_mir_n     buf_mir_n     VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn4           dump          buf_mir_n     VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdump         dump          VSS           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- proportional cascode levels -----------------------------------------------
* the proportional tops run at ten times the unit's density, so their on levels sit about
* nVt ln 8 beyond the bias lines, set by the 8:1 input pairs. Own followers with 5 uA tails,
* because twenty top gates swing at every decision and return about 1 uA into the line. 8 pF
* keeps the kick near 3 mV: with 2 pF the line's recovery moved the 100 bottoms' shared drain
* by 3 mV within a cycle, and its 150 fF carried 6% of the lowest proportional current
xpcptail       pcasc_p_tail  man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=320
xpcpin         pcasc_p_mir   bias_p        pcasc_p_tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xpcpfb         pcasc_p       pcasc_p       pcasc_p_tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcpmd         pcasc_p_mir   pcasc_p_mir   VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcpmo         pcasc_p       pcasc_p_mir   VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpcascp       pcasc_p       VDD           sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xpcntail       pcasc_n_tail  man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=320
xpcnin         pcasc_n_mir   bias_n        pcasc_n_tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcnfb         pcasc_n       pcasc_n       pcasc_n_tail  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xpcnmd         pcasc_n_mir   pcasc_n_mir   VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcnmo         pcasc_n       pcasc_n_mir   VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpcascn       pcasc_n       VSS           sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* ---- proportional units --------------------------------------------------------
* 100 bottoms of the integral unit give I_P = 100 I_I. Each steers through one of three
* tops, to VPROP in tracking, to VCTRL in acquisition (I_ACQ = I_P) or to pdump
xpupb          pup_mid       bias_p        VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100
xpuptv         VPROP         gate_pup_v    pup_mid       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
xpuptc         VCTRL         gate_pup_c    pup_mid       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
xpuptd         pdump         gate_pup_d    pup_mid       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
xpdnb          pdn_mid       bias_n        VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100
xpdntv         VPROP         gate_pdn_v    pdn_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=10
xpdntc         VCTRL         gate_pdn_c    pdn_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=10
xpdntd         pdump         gate_pdn_d    pdn_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=10
xgpupv         VDD VSS tup     tup_bar  pcasc_p gate_pup_v cp_gate_p
xgpupc         VDD VSS aup     aup_bar  pcasc_p gate_pup_c cp_gate_p
xgpupd         VDD VSS pud     pud_bar  pcasc_p gate_pup_d cp_gate_p
xgpdnv         VDD VSS tdn     tdn_bar  pcasc_n gate_pdn_v cp_gate_n
xgpdnc         VDD VSS adn     adn_bar  pcasc_n gate_pdn_c cp_gate_n
xgpdnd         VDD VSS pdd     pdd_bar  pcasc_n gate_pdn_d cp_gate_n
* the dump tops' gates move opposite to the VPROP tops' in tracking, so the same shorted
* devices as the integral path cancel the overlap step on VPROP, here 0.65 of the tops' width
* because the proportional gates swing further
xpupcomp       VPROP         gate_pup_d    VPROP         VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.55  l=0.25  ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=10
xpdncomp       VPROP         gate_pdn_d    VPROP         VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.69  l=0.15  ad=0.2001 as=0.2001 pd=1.96 ps=1.96 m=10

* ---- proportional dump return -------------------------------------------------
* a unit that leaves pdump is replaced by a return source of the same 100 bottoms, so pdump
* carries only the mismatch and the buffer below can hold it within millivolts of VPROP.
* The returns switch on and off, so they hang on their own lines: on bias_p and bias_n their
* drains' steps kicked every unit by about 30%
* 4 more range output units give I_C / 2 into 5 master units, so a unit carries I_I again
xrgrb          rgr_mid       rng_gate      VSS           VSS  sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrgrt          rbias_p       rng_gate      rgr_mid       VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xrbiaspb       rbias_p_mid   rbias_p       VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
xrbiaspt       rbias_p       rbias_p       rbias_p_mid   VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5
xrcopynb       rcopyn_mid    rbias_p       VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
xrcopynt       rbias_n       rbias_p       rcopyn_mid    VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5
xrbiasnb       rbias_n_mid   rbias_n       VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xrbiasnt       rbias_n       rbias_n       rbias_n_mid   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=5
xprupb         prup_mid      rbias_p       VDD           VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100
xprupt         prup_cas      pcasc_p       prup_mid      VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=10
xprupsw        pdump         pud           prup_cas      VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xprdnb         prdn_mid      rbias_n       VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100
xprdnt         prdn_cas      pcasc_n       prdn_mid      VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=10
xprdnsw        pdump         pdd_bar       prdn_cas      VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- proportional dump buffer --------------------------------------------------
* the integral dump buffer's two unity-gain 5T stages, at 5 uA tails. The input pairs are a
* quarter of the integral buffer's, because their gates load VPROP and count in tau_P: at 8 and
* 16 um they added about 28 fF at 160 MHz, and pdump only has to follow VPROP within millivolts
xpbtn          pbuf_tail_n   ISC           VSS           VSS  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpbtp          pbuf_tail_p   man_ref       VDD           VDD  sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=320
xpbn1          pbuf_mir_p    VPROP         pbuf_tail_n   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn2          pdump         pdump         pbuf_tail_n   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbp1          pbuf_mir_p    pbuf_mir_p    VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbp2          pdump         pbuf_mir_p    VDD           VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbp3          pbuf_mir_n    VPROP         pbuf_tail_p   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbp4          pdump         pdump         pbuf_tail_p   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbn3          pbuf_mir_n    pbuf_mir_n    VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbn4          pdump         pbuf_mir_n    VSS           VSS  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpdump        pdump         VSS           sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- wire loads ----------------------------------------------------------------
* 0.5 fF inside a stack, 1 to 2 fF between neighbours, 3 to 5 fF on lines across the block
cw_man_ref            man_ref       VSS 5f
cw_su_sense           su_sense      VSS 2f
cw_su_pull            su_pull       VSS 2f
cw_xsuref_s0          xsuref_s0     VSS 0.5f
cw_xsuref_s1          xsuref_s1     VSS 0.5f
cw_xsuref_s2          xsuref_s2     VSS 0.5f
cw_xsuref_s3          xsuref_s3     VSS 0.5f
cw_xsuref_s4          xsuref_s4     VSS 0.5f
cw_xsuref_s5          xsuref_s5     VSS 0.5f
cw_xsuref_s6          xsuref_s6     VSS 0.5f
cw_xsubleed_s0        xsubleed_s0   VSS 0.5f
cw_xsubleed_s1        xsubleed_s1   VSS 0.5f
cw_xsubleed_s2        xsubleed_s2   VSS 0.5f
cw_xsubleed_s3        xsubleed_s3   VSS 0.5f
cw_xsubleed_s4        xsubleed_s4   VSS 0.5f
cw_xsubleed_s5        xsubleed_s5   VSS 0.5f
cw_xsubleed_s6        xsubleed_s6   VSS 0.5f
cw_man0_drain         man0_drain    VSS 1f
cw_man1_drain         man1_drain    VSS 1f
cw_man2_drain         man2_drain    VSS 1f
cw_man3_drain         man3_drain    VSS 1f
cw_man4_drain         man4_drain    VSS 1f
cw_man5_drain         man5_drain    VSS 1f
cw_rng_gate           rng_gate      VSS 4f
cw_rga0_mid           rga0_mid      VSS 0.5f
cw_rga1_mid           rga1_mid      VSS 0.5f
cw_rga1_drain         rga1_drain    VSS 1f
cw_rga2_mid           rga2_mid      VSS 0.5f
cw_rga2_drain         rga2_drain    VSS 1f
cw_rga3_mid           rga3_mid      VSS 0.5f
cw_rga3_drain         rga3_drain    VSS 1f
cw_rga4_mid           rga4_mid      VSS 0.5f
cw_rga4_drain         rga4_drain    VSS 1f
cw_rga4_link          rga4_link     VSS 0.5f
cw_rga5_mid           rga5_mid      VSS 0.5f
cw_rga5_drain         rga5_drain    VSS 1f
cw_rga5_link          rga5_link     VSS 0.5f
cw_rga6_mid           rga6_mid      VSS 0.5f
cw_rga6_drain         rga6_drain    VSS 1f
cw_rga6_link          rga6_link     VSS 0.5f
cw_rga7_mid           rga7_mid      VSS 0.5f
cw_rga7_drain         rga7_drain    VSS 1f
cw_rga7_link1         rga7_link1    VSS 0.5f
cw_rga7_link2         rga7_link2    VSS 0.5f
cw_rgo_mid            rgo_mid       VSS 0.5f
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
cw_dn_mid             dn_mid        VSS 0.5f
cw_dump               dump          VSS 5f
cw_buf_tail_n         buf_tail_n    VSS 1f
cw_buf_tail_p         buf_tail_p    VSS 1f
cw_buf_mir_p          buf_mir_p     VSS 1f
cw_buf_mir_n          buf_mir_n     VSS 1f
cw_pcasc_p            pcasc_p       VSS 5f
cw_pcasc_p_tail       pcasc_p_tail  VSS 1f
cw_pcasc_p_mir        pcasc_p_mir   VSS 1f
cw_pcasc_n            pcasc_n       VSS 5f
cw_pcasc_n_tail       pcasc_n_tail  VSS 1f
cw_pcasc_n_mir        pcasc_n_mir   VSS 1f
cw_pup_mid            pup_mid       VSS 3f
cw_pdn_mid            pdn_mid       VSS 3f
cw_pdump              pdump         VSS 5f
cw_prup_mid           prup_mid      VSS 3f
cw_rgr_mid            rgr_mid       VSS 0.5f
cw_rbias_p            rbias_p       VSS 3f
cw_rbias_p_mid        rbias_p_mid   VSS 0.5f
cw_rcopyn_mid         rcopyn_mid    VSS 0.5f
cw_rbias_n            rbias_n       VSS 3f
cw_rbias_n_mid        rbias_n_mid   VSS 0.5f
cw_prup_cas           prup_cas      VSS 1f
cw_prdn_mid           prdn_mid      VSS 3f
cw_prdn_cas           prdn_cas      VSS 1f
cw_pbuf_tail_n        pbuf_tail_n   VSS 1f
cw_pbuf_tail_p        pbuf_tail_p   VSS 1f
cw_pbuf_mir_p         pbuf_mir_p    VSS 1f
cw_pbuf_mir_n         pbuf_mir_n    VSS 1f
cw_c6_bar             c6_bar        VSS 3f
cw_c7_bar             c7_bar        VSS 3f
cw_c8_bar             c8_bar        VSS 3f
.ends cp
