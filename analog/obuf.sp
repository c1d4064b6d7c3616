* ==============================================================================
* obuf.sp              tapered clock output buffer
* ==============================================================================

.subckt obuf VDD VSS IN OUT

* ---- taper -------------------------------------------------------------------
* Four inverters, about 2.2x a stage, from 2 fF at CK to 50 fF at OUT
xp1 stage1 IN     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xn1 stage1 IN     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xp3 stage3 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38  ps=7.38
xn3 stage3 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38
* PMOS at 2.7x the NMOS evens the edges at ss
xp4 OUT    stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xn4 OUT    stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
cw_stage1 stage1 VSS 1f
cw_stage2 stage2 VSS 1f
cw_stage3 stage3 VSS 2f

.ends obuf
