* ==============================================================================
* bias.sp              behavioural bias, ideal levels
* ==============================================================================
* IREF and ISC are diode-like lines behind 10 kohm. The levels follow VDD as the
* divider does, and VMID is stiff as the buffer is.
.subckt bias VDD VSS EN REF IREF ISC VMID VLO VHI
viref  irefs VSS 0.75
riref  irefs IREF 10k
visc   iscs  VSS 0.75
risc   iscs  ISC  10k
bmid   mids  VSS v = 0.472 * v(VDD,VSS)
rmid   mids  VMID 10
blo    los   VSS v = 0.361 * v(VDD,VSS)
rlo    los   VLO  5k
bhi    his   VSS v = 0.583 * v(VDD,VSS)
rhi    his   VHI  5k
.ends bias
