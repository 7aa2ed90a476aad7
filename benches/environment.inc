*==========================================================================
* environment.inc   the system around cavrix_macro
*==========================================================================

*--------------------------------------------------------------------------
* Supply
*--------------------------------------------------------------------------
* Regulator through 1 ohm and 1 nH; VSUP monitors the VDD pin current
VSUP    vsup    0       {vdd}
RSUP    vsup    vsup_l  1
LSUP    vsup_l  vdd     1n

* Bench supply: clock buffer and bias mirror, outside the energy
VBENCH  vb      0       {vdd}

*--------------------------------------------------------------------------
* Clock
*--------------------------------------------------------------------------
* sg13g2_buf_4 on the bench supply; CLKI from benches/stim/NAME_clk.inc
XCLKBUF  clk  clki  vb  0  sg13g2_buf_4

*--------------------------------------------------------------------------
* Bias current
*--------------------------------------------------------------------------
* 1 uA through a 1:1 PMOS mirror, L = 1 um; VMIB monitors the IBIAS pin.
* Decks include this file after XDUT, so that the mirror takes its mismatch
* draws after the array.
IREF     nref  0      1u
XMP_REF  nref  nref   vb  vb  sg13_lv_pmos  w=2u  l=1u
XMP_OUT  nib   nref   vb  vb  sg13_lv_pmos  w=2u  l=1u
VMIB     nib   ibias  0

*--------------------------------------------------------------------------
* Digital inputs
*--------------------------------------------------------------------------
* dac_bridge, 100 ps edges, then a minimum kit buffer's 2 kohm and 10 fF of
* wire to each pin (R14)
ASTIM [d_sleep d_tilt0 d_tilt1 d_tilt2 d_tilt3 d_tilt4 d_tilt5 d_tpol d_re d_we d_a0 d_a1 d_a2 d_a3
+ d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6 d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15] stim
ADAC [d_sleep d_tilt0 d_tilt1 d_tilt2 d_tilt3 d_tilt4 d_tilt5 d_tpol d_re d_we d_a0 d_a1 d_a2 d_a3
+ d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6 d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15]
+ [sleep_src tilt0_src tilt1_src tilt2_src tilt3_src tilt4_src tilt5_src tpol_src re_src we_src
+ a0_src a1_src a2_src a3_src d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src
+ d10_src d11_src d12_src d13_src d14_src d15_src] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
RIN_SLEEP  sleep_src  sleep  2k
CIN_SLEEP  sleep      0      10f
RIN_TILT0  tilt0_src  tilt0  2k
CIN_TILT0  tilt0      0      10f
RIN_TILT1  tilt1_src  tilt1  2k
CIN_TILT1  tilt1      0      10f
RIN_TILT2  tilt2_src  tilt2  2k
CIN_TILT2  tilt2      0      10f
RIN_TILT3  tilt3_src  tilt3  2k
CIN_TILT3  tilt3      0      10f
RIN_TILT4  tilt4_src  tilt4  2k
CIN_TILT4  tilt4      0      10f
RIN_TILT5  tilt5_src  tilt5  2k
CIN_TILT5  tilt5      0      10f
RIN_TPOL   tpol_src   tpol   2k
CIN_TPOL   tpol       0      10f
RIN_RE     re_src     re     2k
CIN_RE     re         0      10f
RIN_WE     we_src     we     2k
CIN_WE     we         0      10f
RIN_A0     a0_src     a0     2k
CIN_A0     a0         0      10f
RIN_A1     a1_src     a1     2k
CIN_A1     a1         0      10f
RIN_A2     a2_src     a2     2k
CIN_A2     a2         0      10f
RIN_A3     a3_src     a3     2k
CIN_A3     a3         0      10f
RIN_D0     d0_src     d0     2k
CIN_D0     d0         0      10f
RIN_D1     d1_src     d1     2k
CIN_D1     d1         0      10f
RIN_D2     d2_src     d2     2k
CIN_D2     d2         0      10f
RIN_D3     d3_src     d3     2k
CIN_D3     d3         0      10f
RIN_D4     d4_src     d4     2k
CIN_D4     d4         0      10f
RIN_D5     d5_src     d5     2k
CIN_D5     d5         0      10f
RIN_D6     d6_src     d6     2k
CIN_D6     d6         0      10f
RIN_D7     d7_src     d7     2k
CIN_D7     d7         0      10f
RIN_D8     d8_src     d8     2k
CIN_D8     d8         0      10f
RIN_D9     d9_src     d9     2k
CIN_D9     d9         0      10f
RIN_D10    d10_src    d10    2k
CIN_D10    d10        0      10f
RIN_D11    d11_src    d11    2k
CIN_D11    d11        0      10f
RIN_D12    d12_src    d12    2k
CIN_D12    d12        0      10f
RIN_D13    d13_src    d13    2k
CIN_D13    d13        0      10f
RIN_D14    d14_src    d14    2k
CIN_D14    d14        0      10f
RIN_D15    d15_src    d15    2k
CIN_D15    d15        0      10f

*--------------------------------------------------------------------------
* Output loads
*--------------------------------------------------------------------------
* 10 fF of wire and controller input
CQ0   q0   0  10f
CQ1   q1   0  10f
CQ2   q2   0  10f
CQ3   q3   0  10f
CQ4   q4   0  10f
CQ5   q5   0  10f
CQ6   q6   0  10f
CQ7   q7   0  10f
CQ8   q8   0  10f
CQ9   q9   0  10f
CQ10  q10  0  10f
CQ11  q11  0  10f
CQ12  q12  0  10f
CQ13  q13  0  10f
CQ14  q14  0  10f
CQ15  q15  0  10f

*--------------------------------------------------------------------------
* Defined power-down at t = 0 (R6)
*--------------------------------------------------------------------------
* .ic holds every always-on node at its sleep value through the initial
* operating point. No uic: with uic the PSP models' inner gate nodes start
* at 0 V whatever .ic says. The pin vdd is left out: KLU cannot hold a node
* that only the supply's inductor and sources touch, and the inductor fixes
* it at DC.
.ic v(vsup_l)={vdd} v(vb)={vdd} v(xdut.hg)={vdd} v(xdut.nbias)=0 v(xdut.vvdd)=0 v(xdut.vvddr)=0
+ v(xdut.vddp)=0 v(xdut.xhdr.sleepb)=0 v(xdut.xhdr.nst)=0
+ v(xdut.xbld.pdb)=0 v(xdut.xbld.en)=0 v(xdut.xbld.en1)={vdd} v(xdut.xbld.sbg)={vdd} v(xdut.xbld.sg1)={vdd}
+ v(xdut.xbld.lx)=0 v(xdut.xbld.lx1)={vdd} v(xdut.xbld.hgs)=0 v(xdut.xbld.db)={vdd}
+ v(xdut.xbld.qa)={vdd} v(xdut.xbld.qb)=0 v(xdut.xbld.rsh)={vdd}
+ v(xdut.xpsw.swb)=0 v(xdut.xpsw.swg)={vdd} v(xdut.xpsw.db)={vdd} v(xdut.xpsw.vus)=0 v(xdut.xpsw.vd1)={vdd}
+ v(xdut.xpsw.vud)=0 v(xdut.xpsw.en)=0 v(xdut.xpsw.vupl)=0 v(xdut.xpsw.ly)={vdd} v(xdut.xpsw.ly1)={vdd}
+ v(xdut.prst)={vdd} v(xdut.prstb)=0 v(xdut.xpsw.qa)={vdd} v(xdut.xpsw.qb)=0 v(xdut.xpsw.rsv)={vdd}
+ v(xdut.xpsw.pdb)=0 v(xdut.xpsw.go)={vdd} v(xdut.xpsw.s1n)=0 v(xdut.xpsw.s1)={vdd} v(xdut.xpsw.t1b)=0
+ v(xdut.xpsw.t1)={vdd} v(xdut.xpsw.s2n)=0 v(xdut.xpsw.s2)={vdd} v(xdut.xpsw.t2b)=0 v(xdut.xpsw.t2)={vdd}
+ v(xdut.xpsw.s3n)=0 v(xdut.xpsw.s3)={vdd} v(xdut.xpsw.pslpb)=0 v(xdut.xpsw.pslp)={vdd}
+ v(xdut.xpsw.wlon)=0 v(xdut.clrb)=0 v(xdut.wlcl)={vdd} v(xdut.xpsw.clrbn)={vdd} v(xdut.xpsw.blclb)=0 v(xdut.blcl)={vdd}
