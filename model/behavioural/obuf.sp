* ==============================================================================
* obuf.sp              behavioural output buffer
* ==============================================================================
.subckt obuf VDD VSS IN OUT
bout  drive VSS v = v(VDD,VSS) * 0.5 * (1 + tanh(10*(v(IN,VSS) - 0.5*v(VDD,VSS))))
rout  drive OUT 100
.ends obuf
