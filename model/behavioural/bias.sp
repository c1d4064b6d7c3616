* ==============================================================================
* bias.sp              behavioural bias, ideal levels
* ==============================================================================
.subckt bias VDD VSS EN REF IREF ISC VMID VLO VHI
viref  irefs VSS 0.75
riref  irefs IREF 10k
viscs  iscs  VSS 0.75
risc   iscs  ISC 10k
vmid   mids  VSS 0.85
rmid   mids  VMID 10
vlo    los   VSS 0.65
rlo    los   VLO 5k
vhi    his   VSS 1.05
rhi    his   VHI 5k
.ends bias
