* ==============================================================================
* lf.sp                loop filter with three-level preset
* ==============================================================================

.subckt lf VCTRL VINT VPROP VSS VMID VLO VHI PRESET PSEL

* ---- filter ------------------------------------------------------------------
* R = 20 kohm, C1 = 25 x 1.60 pF = 40.0 pF, C2 = 0.80 pF
xr     VCTRL VINT VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xc1a   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1b   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1c   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1d   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1e   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1f   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1g   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1h   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1i   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1j   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1k   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1l   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1m   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1n   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1o   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1p   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1q   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1r   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1s   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1t   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1u   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1v   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1w   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1x   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc1y   VINT VSS sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xc2    VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
cw_vint VINT VSS 5f

* ---- proportional node -------------------------------------------------------
* R_P = 10.0 kohm at tt with its heads, the same width as R so the two track.
* C_P = 0.10 pF for the whole node gives tau_P about 1 ns, short against the
* 20 ns REF cycle. The plate is 47 fF, because the pump's output adds about 35 fF,
* the ring's input 9 fF and the wires 8 fF (tt, at 160 MHz).
* With no proportional current VPROP rests at VMID through R_P.
xrp    VPROP VMID VSS sky130_fd_pr__res_high_po w=0.69 l=20.11
xcp    VPROP VSS sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
cw_vprop VPROP VSS 2f

* ---- preset decode -----------------------------------------------------------
* There is no supply here, so each inverter runs from a control line, with its
* PMOS well on that line. No PMOS touches VCTRL or VINT.
*   gmid = PRESET and not PSEL, ghi = PRESET and PSEL, glo = PSEL and not PRESET
xpmid  gmid PSEL   PRESET PRESET sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnmid  gmid PSEL   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi   ghi  gmid   PRESET PRESET sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnhi   ghi  gmid   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnhilo ghi  glo    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplo   glo  PRESET PSEL   PSEL   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnlo   glo  PRESET VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_gmid gmid VSS 3f
cw_ghi  ghi  VSS 3f
cw_glo  glo  VSS 3f

* ---- released gate pull-down -------------------------------------------------
* With both control lines low nothing drives the gates, and a gate left near
* the PMOS threshold would leak nanoamperes through a switch. A weak pull-down
* on VMID clears each gate (under 1.5 uA from the control line when driven).
xkmid  gmid VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkhi   ghi  VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xklo   glo  VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- preset switches ---------------------------------------------------------
* Each level drives both VCTRL and VINT, so C1 charges without R in its path.
* The VINT switches are sized for settling at ss, where VHI leaves the LVT
* device about 0.7 V of gate drive with the body effect on. They are drawn as
* even finger counts with VINT on the inner diffusions, so VINT sees no field
* edge. The edge, not the area, carried most of the junction leakage at 125 C.
xsmidv VCTRL gmid VMID VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsmidh VINT  gmid VMID VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshiv  VCTRL ghi  VHI  VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xshih  VINT  ghi  VHI  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=11.6 as=17.4 pd=81.16 ps=121.74
xslov  VCTRL glo  VLO  VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsloh  VINT  glo  VLO  VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=0.58 as=1.16 pd=4.58  ps=9.16

.ends lf
