* ==============================================================================
* div.sp               feedback divider, four TSPC 2/3 cells
* ==============================================================================

* ---- 2/3 cell at the head of the chain, clocked by CK ------------------------
* A is the only flop output that clocks anything. It is never high across two edges,
* so the TSPC output glitch of a held high level never reaches a clock.
.subckt div_head VDD VSS CI P MBI RST RSTB A AN CO MBO E
* toggle flop, A+ = not(A or B.E.P)
* 1.5 um pull-up, three high, charges xa within half a 3 GHz CK cycle
xap1a     au1    A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xap1b     au2    B      au1    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xap1e     au2    E      au1    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xap1p     au2    P      au1    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xap1c     xa     CI     au2    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xan1a     xa     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* P sits next to xa and B at the bottom. A low P then cuts the stack off from xa,
* and B rising cannot share a charged stack node into xa while CI is high.
xan1p     xa     P      ad1    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xan1e     ad1    E      ad2    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xan1b     ad2    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* Reset acts on xa, so A leaves reset at a CK edge and never mid-cycle. At 1 um it
* overrides the three-high pull-up while CK is low.
xarst     xa     RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
* A drives its buffer, its own feedback and the E clock, 1 um stages
xap2      ya     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan2x     ya     xa     as2    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan2c     as2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap3      A      ya     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xan3c     A      CI     as3    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan3y     as3    ya     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* follower flop, B+ = A, one full cycle to settle
xbp1d     bu1    AN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xbp1c     xb     CI     bu1    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xbn1d     xb     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xbp2      yb     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.7   l=0.15 ad=0.203   as=0.203   pd=1.98   ps=1.98
xbn2x     yb     xb     bs2    VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15 ad=0.203   as=0.203   pd=1.98   ps=1.98
xbn2c     bs2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15 ad=0.203   as=0.203   pd=1.98   ps=1.98
xbp3      B      yb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xbn3c     B      CI     bs3    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbn3y     bs3    yb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78

* modulus-out flop, MBO+ = not(E.B), E settles two cycles ahead
xmp1e     mu1    E      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmp1b     mu1    B      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmp1c     xm     CI     mu1    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn1e     xm     E      md1    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn1b     md1    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp2      ym     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn2x     ym     xm     ms2    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn2c     ms2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp3      MBO    ym     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn3c     MBO    CI     ms3    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xmn3y     ms3    ym     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* end-of-cycle flop, E+ = not(MBI) as A rises, once per output cycle
* It is clocked from A ahead of the buffers, so it samples the next cell's MBO
* before that cell's clock edge can move it.
xep1d     eu1    MBI    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xep1c     xe     A      eu1    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen1d     xe     MBI    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep2      ye     A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2x     ye     xe     es2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2c     es2    A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep3      E      ye     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen3c     E      A      es3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen3y     es3    ye     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xeset     E      RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* output buffer, CO drives cell 1, the output flop and wire (about 15 fF)
xi1p      AN     A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xi1n      AN     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xi2p      CO     AN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xi2n      CO     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* wire loads
cw_xa       xa     VSS    0.5f
cw_ya       ya     VSS    0.5f
cw_xb       xb     VSS    0.5f
cw_yb       yb     VSS    0.5f
cw_xm       xm     VSS    0.5f
cw_ym       ym     VSS    0.5f
cw_xe       xe     VSS    0.5f
cw_ye       ye     VSS    0.5f
cw_a        A      VSS    1f
cw_an       AN     VSS    1f
cw_b        B      VSS    1f
cw_e        E      VSS    1f
cw_mbo      MBO    VSS    1f
.ends div_head

* ---- 2/3 cell 1, clocked at half the CK rate ---------------------------------
* E is cleared in reset here and set in the other cells. From that state the first
* DIV period after release is already N.
.subckt div_cell VDD VSS CI P MBI RST RSTB A AN CO MBO E
* toggle flop, A+ = not(A or B.E.P), at half the CK rate
xap1a     au1    A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1b     au2    B      au1    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1e     au2    E      au1    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1p     au2    P      au1    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1c     xa     CI     au2    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan1a     xa     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
* P sits next to xa and B at the bottom. A low P then cuts the stack off from xa,
* and B rising cannot share a charged stack node into xa while CI is high.
xan1p     xa     P      ad1    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xan1e     ad1    E      ad2    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xan1b     ad2    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xap2      ya     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan2x     ya     xa     as2    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan2c     as2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xap3      A      ya     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan3c     A      CI     as3    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan3y     as3    ya     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
* reset devices hold a stopped clock's outputs, minimum useful size
xarst     A      RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* follower flop, B+ = A, one full cycle to settle
xbp1d     bu1    AN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbp1c     xb     CI     bu1    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbn1d     xb     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbp2      yb     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn2x     yb     xb     bs2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn2c     bs2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbp3      B      yb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbn3c     B      CI     bs3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn3y     bs3    yb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbrst     B      RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* modulus-out flop, MBO+ = not(E.B), E settles two cycles ahead
xmp1e     mu1    E      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp1b     mu1    B      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp1c     xm     CI     mu1    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn1e     xm     E      md1    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn1b     md1    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp2      ym     CI     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn2x     ym     xm     ms2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn2c     ms2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp3      MBO    ym     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn3c     MBO    CI     ms3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn3y     ms3    ym     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmrst     MBO    RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* end-of-cycle flop, E+ = not(MBI) as A rises, once per output cycle
* It is clocked from A ahead of the buffers, so it samples the next cell's MBO
* before that cell's clock edge can move it.
xep1d     eu1    MBI    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xep1c     xe     A      eu1    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen1d     xe     MBI    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep2      ye     A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2x     ye     xe     es2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2c     es2    A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep3      E      ye     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen3c     E      A      es3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen3y     es3    ye     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xeclr     E      RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* output buffer, drives the next cell (about 8 fF)
xi1p      AN     A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xi1n      AN     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xi2p      CO     AN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xi2n      CO     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08

* wire loads
cw_xa       xa     VSS    0.5f
cw_ya       ya     VSS    0.5f
cw_xb       xb     VSS    0.5f
cw_yb       yb     VSS    0.5f
cw_xm       xm     VSS    0.5f
cw_ym       ym     VSS    0.5f
cw_xe       xe     VSS    0.5f
cw_ye       ye     VSS    0.5f
cw_a        A      VSS    1f
cw_an       AN     VSS    1f
cw_b        B      VSS    1f
cw_e        E      VSS    1f
cw_mbo      MBO    VSS    1f
.ends div_cell

* ---- 2/3 cells 2 and 3, with high-threshold pfets ----------------------------
* These run at a quarter of CK or less, so their dynamic nodes are held for up to
* 20 ns. A 0.15 um pfet_01v8 leaks about 0.2 uA/um at ff and 125 C and lifts a held
* low node within that time, so every pfet here is pfet_01v8_hvt.
.subckt div_tail VDD VSS CI P MBI RST RSTB A AN CO MBO E
* toggle flop, A+ = not(A or B.E.P), at a quarter of the CK rate or less
xap1a     au1    A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1b     au2    B      au1    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1e     au2    E      au1    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1p     au2    P      au1    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xap1c     xa     CI     au2    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan1a     xa     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
* P sits next to xa and B at the bottom. A low P then cuts the stack off from xa,
* and B rising cannot share a charged stack node into xa while CI is high.
xan1p     xa     P      ad1    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xan1e     ad1    E      ad2    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xan1b     ad2    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xap2      ya     CI     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan2x     ya     xa     as2    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan2c     as2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xap3      A      ya     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xan3c     A      CI     as3    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xan3y     as3    ya     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
* reset devices hold a stopped clock's outputs, minimum useful size
xarst     A      RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* follower flop, B+ = A, one full cycle to settle
xbp1d     bu1    AN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbp1c     xb     CI     bu1    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbn1d     xb     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbp2      yb     CI     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn2x     yb     xb     bs2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn2c     bs2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbp3      B      yb     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xbn3c     B      CI     bs3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbn3y     bs3    yb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbrst     B      RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* modulus-out flop, MBO+ = not(E.B), E settles two cycles ahead
xmp1e     mu1    E      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp1b     mu1    B      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp1c     xm     CI     mu1    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn1e     xm     E      md1    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn1b     md1    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp2      ym     CI     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn2x     ym     xm     ms2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn2c     ms2    CI     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp3      MBO    ym     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmn3c     MBO    CI     ms3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn3y     ms3    ym     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmrst     MBO    RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* end-of-cycle flop, E+ = not(MBI) as A rises, once per output cycle
* It is clocked from A ahead of the buffers, so it samples the next cell's MBO
* before that cell's clock edge can move it.
xep1d     eu1    MBI    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xep1c     xe     A      eu1    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen1d     xe     MBI    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep2      ye     A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2x     ye     xe     es2    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen2c     es2    A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xep3      E      ye     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xen3c     E      A      es3    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xen3y     es3    ye     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xeset     E      RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* output buffer, drives the next cell (about 8 fF)
xi1p      AN     A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xi1n      AN     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xi2p      CO     AN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xi2n      CO     AN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08

* wire loads
cw_xa       xa     VSS    0.5f
cw_ya       ya     VSS    0.5f
cw_xb       xb     VSS    0.5f
cw_yb       yb     VSS    0.5f
cw_xm       xm     VSS    0.5f
cw_ym       ym     VSS    0.5f
cw_xe       xe     VSS    0.5f
cw_ye       ye     VSS    0.5f
cw_a        A      VSS    1f
cw_an       AN     VSS    1f
cw_b        B      VSS    1f
cw_e        E      VSS    1f
cw_mbo      MBO    VSS    1f
.ends div_tail

* ---- static flop, Q = D at CK rise, Q = 1 while R is high and RB low ---------
.subckt div_sff VDD VSS D CK CKB R RB Q
* master, transparent while CK is low, minimum devices as D moves far from the edge
xtmn      ma     CKB    D      VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xtmp      ma     CK     D      VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xmp1      mu     ma     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xmp2      mb     R      mu     VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xmn1      mb     ma     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xmn2      mb     R      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xmfp      mf     mb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmfn      mf     mb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtfmn     ma     CK     mf     VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtfmp     ma     CKB    mf     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* slave, transparent while CK is high, 0.75 um NAND drives the output inverter
xtsn      sa     CK     mb     VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xtsp      sa     CKB    mb     VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xsp1      Q      sa     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xsp2      Q      RB     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xsn1      Q      sa     su     VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xsn2      su     RB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xsfp      sf     Q      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsfn      sf     Q      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtfsn     sa     CKB    sf     VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtfsp     sa     CK     sf     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* wire loads
cw_ma       ma     VSS    0.5f
cw_mb       mb     VSS    0.5f
cw_mf       mf     VSS    0.5f
cw_sa       sa     VSS    0.5f
cw_sf       sf     VSS    0.5f
cw_q        Q      VSS    0.5f
.ends div_sff

* ---- counter flop, TSPC, Q = not D at CK rise, Q = 1 while R is high ---------
.subckt div_jff VDD VSS D CK R Q
* input stage, X = not D while CK is low, 0.84 um pull-up settles X within half
* a 2.5 GHz cycle. The 0.42 um pull-down stays slow, so a D rising early in the
* high phase cannot pull X down before Y has fallen.
xp1d      xu     D      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xp1c      X      CK     xu     VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xn1d      X      D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* precharge stage, Y = not X after CK rises
* The 0.84 um stack drops Y fast, which keeps short the dip of a held high Q at
* each CK rise. Reset holds Y low and cuts its precharge, so Q is set without a
* clock, and Y stays low until CK falls when R drops in the high phase.
xp2r      yu     R      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xp2c      Y      CK     yu     VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xn2x      Y      X      yd     VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xn2c      yd     CK     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xn2r      Y      R      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* output stage, Q = not Y while CK is high, 1 um pull-up and 0.5 um stack drive
* the output inverter and the next flop (about 4 fF)
xp3       Q      Y      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xn3c      Q      CK     qd     VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58
xn3y      qd     Y      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* wire loads
cw_x        X      VSS    0.5f
cw_y        Y      VSS    0.5f
cw_q        Q      VSS    0.5f
.ends div_jff

* ---- divider -----------------------------------------------------------------
* DIV stays the last port, after the position code P0..P11.
.subckt div VDD VSS CK RSTB N0 N1 N2 N3 N4 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 DIV
* reset synchronizer, set while RSTB is low and released on CK
xrxp      RSTX   RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xrxn      RSTX   RSTB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsync1   VDD    VSS    VSS    CK     CKB    RSTX   RSTB   q1     div_sff
xsync2   VDD    VSS    q1     CK     CKB    RSTX   RSTB   q2     div_sff
* reset lines, each gating about 12 devices (10 fF with wire)
xr1p      run    q2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xr1n      run    q2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xr2p      reset  run    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xr2n      reset  run    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* cell 3 held in reset unless N4 is set, minimum gates on static lines
xr3pa     reset3 run    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xr3pb     reset3 N4     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xr3na     reset3 run    r3m    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xr3nb     r3m    N4     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xr4p      run3   reset3 VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xr4n      run3   reset3 VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* clock inverter for the synchronizer, two flops
xckp      CKB    CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xckn      CKB    CK     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58

* extension, MBI2 = MBO3 and N4, cell 2 ends the chain while N4 is low
xx1pa     mx     mbo3   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xx1pb     mx     N4     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xx1na     mx     mbo3   x1m    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xx1nb     x1m    N4     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xx2p      mbi2   mx     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xx2n      mbi2   mx     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* 2/3 chain
* N3 is not used. It is 1 for every N from 8 to 15 and 0 for 16, and N4 alone picks
* the length of the chain. P of cell 3 is low, since N never exceeds 16.
*        supply        CI     P      MBI    RST    RSTB   A      AN     CO     MBO    E
xc0      VDD    VSS    CK     N0     mbo1   reset  run    a0     an0    co0    mbo0   e0     div_head
xc1      VDD    VSS    co0    N1     mbo2   reset  run    a1     an1    co1    mbo1   e1     div_cell
xc2      VDD    VSS    co1    N2     mbi2   reset  run    a2     an2    co2    mbo2   e2     div_tail
xc3      VDD    VSS    co2    VSS    VSS    reset3 run3   a3     an3    co3    mbo3   e3     div_tail

* output, E of cell 1 retimed on the cell 0 output (high 4 to 7 CK cycles)
* The inverter keeps the dynamic E node off the flop's transmission gate.
xeip      e1b    e1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.6   l=0.15 ad=0.174   as=0.174   pd=1.78   ps=1.78
xein      e1b    e1     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xout     VDD    VSS    e1b    co0    an0    reset  run    q      div_sff
* The detector decides on the rising edges of DIV and REFD, so DIV leaves
* through a copy of the DTC's last two stages (1 um pull-down into a 5 um / 2 um
* inverter) and rises like REFD into the same bbpd, pfd and wire load. The first
* inverter keeps that chain off the flop's output NAND.
xo1p      qa     q      VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xo1n      qa     q      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xo2p      qb     qa     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xo2n      qb     qa     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
xo3p      DIV    qb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=5     l=0.15 ad=1.45    as=1.45    pd=10.58  ps=10.58
xo3n      DIV    qb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58

* ---- position code, twelve-stage Johnson counter on CK -------------------------
* Each flop (div_jff) stores the complement of its bit and the next flop takes the
* bit from the output inverter, so the ring of twelve inverting flops needs no
* feedback inverter and the reset of every flop to one gives state 0. One bit
* changes on each CK edge. The counter leaves reset with the cells, from the same
* run line.
* clock buffer, 1.5 um input keeps the ring's CK load small, the 4 um stage drives
* the one clock line of 12 flops (about 35 fF with wire)
xjc1p     jcka   CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xjc1n     jcka   CK     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xjc2p     jck    jcka   VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16    as=1.16    pd=8.58   ps=8.58
xjc2n     jck    jcka   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58

* reset line of the counter, 17 um of gates (about 20 fF with wire)
xjrp      jreset run    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58    as=0.58    pd=4.58   ps=4.58
xjrn      jreset run    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* counter, jq(k) = not P(k)
*        supply        D      CK     R      Q
xj0      VDD    VSS    jq11   jck    jreset jq0    div_jff
xj1      VDD    VSS    P0     jck    jreset jq1    div_jff
xj2      VDD    VSS    P1     jck    jreset jq2    div_jff
xj3      VDD    VSS    P2     jck    jreset jq3    div_jff
xj4      VDD    VSS    P3     jck    jreset jq4    div_jff
xj5      VDD    VSS    P4     jck    jreset jq5    div_jff
xj6      VDD    VSS    P5     jck    jreset jq6    div_jff
xj7      VDD    VSS    P6     jck    jreset jq7    div_jff
xj8      VDD    VSS    P7     jck    jreset jq8    div_jff
xj9      VDD    VSS    P8     jck    jreset jq9    div_jff
xj10     VDD    VSS    P9     jck    jreset jq10   div_jff
xj11     VDD    VSS    P10    jck    jreset jq11   div_jff

* outputs to the logic's input flops and the next stage, each a flop input, the
* next flop's D and the route (about 12 fF)
xp0p      P0     jq0    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp0n      P0     jq0    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp1p      P1     jq1    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp1n      P1     jq1    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp2p      P2     jq2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp2n      P2     jq2    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp3p      P3     jq3    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp3n      P3     jq3    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp4p      P4     jq4    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp4n      P4     jq4    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp5p      P5     jq5    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp5n      P5     jq5    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp6p      P6     jq6    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp6n      P6     jq6    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp7p      P7     jq7    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp7n      P7     jq7    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp8p      P8     jq8    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp8n      P8     jq8    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp9p      P9     jq9    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp9n      P9     jq9    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp10p     P10    jq10   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp10n     P10    jq10   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08
xp11p     P11    jq11   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58
xp11n     P11    jq11   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.75  l=0.15 ad=0.2175  as=0.2175  pd=2.08   ps=2.08

* wire loads
cw_ck       CK     VSS    3f
cw_ckb      CKB    VSS    2f
cw_rstx     RSTX   VSS    1f
cw_q1       q1     VSS    1f
cw_q2       q2     VSS    1f
cw_reset    reset  VSS    4f
cw_run      run    VSS    4f
cw_reset3   reset3 VSS    1f
cw_run3     run3   VSS    2f
cw_mx       mx     VSS    0.5f
cw_mbi2     mbi2   VSS    1f
cw_co0      co0    VSS    3f
cw_co1      co1    VSS    2f
cw_co2      co2    VSS    2f
cw_co3      co3    VSS    0.5f
cw_an0      an0    VSS    2f
cw_mbo1     mbo1   VSS    1f
cw_mbo2     mbo2   VSS    1f
cw_mbo3     mbo3   VSS    1f
cw_e1       e1     VSS    1f
cw_e1b      e1b    VSS    1f
cw_q        q      VSS    1f
cw_qa       qa     VSS    1f
cw_qb       qb     VSS    2f
cw_div      DIV    VSS    2f
cw_jcka     jcka   VSS    1f
cw_jck      jck    VSS    6f
cw_jreset   jreset VSS    5f
cw_jq11     jq11   VSS    2f
cw_p0       P0     VSS    1f
cw_p1       P1     VSS    1f
cw_p2       P2     VSS    1f
cw_p3       P3     VSS    1f
cw_p4       P4     VSS    1f
cw_p5       P5     VSS    1f
cw_p6       P6     VSS    1f
cw_p7       P7     VSS    1f
cw_p8       P8     VSS    1f
cw_p9       P9     VSS    1f
cw_p10      P10    VSS    1f
cw_p11      P11    VSS    1f
.ends div
