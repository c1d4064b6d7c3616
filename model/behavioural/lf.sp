* ==============================================================================
* lf.sp                behavioural loop filter with ideal preset
* ==============================================================================
.subckt lf VCTRL VINT VPROP VSS VMID VLO VHI PRESET PSEL
rzero   VCTRL  VINT  20k
cone    VINT   VSS   40p
ctwo    VCTRL  VSS   0.8p
rprop   VPROP  VMID  10k
cprop   VPROP  VSS   0.1p
smid    VCTRL  VMID  PRESET PSEL lf_switch_mid
shigh   VCTRL  VHI   both   VSS  lf_switch
slow    VCTRL  VLO   lowsel VSS  lf_switch
bboth   both   VSS v = (v(PRESET,VSS) > 0.9) * (v(PSEL,VSS) > 0.9) * 1.8
blow    lowsel VSS v = (v(PRESET,VSS) < 0.9) * (v(PSEL,VSS) > 0.9) * 1.8
.model lf_switch     sw(vt=0.9 vh=0.1 ron=1k roff=1e15)
.model lf_switch_mid sw(vt=0.9 vh=0.1 ron=1k roff=1e15)
.ends lf
