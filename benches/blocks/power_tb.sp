Cavrix power block bench
*==========================================================================
* power_tb.sp   header, bleed and periphery switch: wake to power-down
*==========================================================================

.option method=gear reltol=1e-4 klu

*--------------------------------------------------------------------------
* Supply
*--------------------------------------------------------------------------
* Ideal source through 1 ohm and 1 nH, one 0 V branch per block
VSUP  vsup  0      {vdd}
RSUP  vsup  vsl    1
LSUP  vsl   vdd    1n
CVSL  vsl   0      1f     ; for the solver only: the R-L node has no capacitance ('timestep too small')
VHDR  vdd   vdd_h  0
VBLD  vdd   vdd_b  0
VPSW  vdd   vdd_p  0

*--------------------------------------------------------------------------
* Bias current
*--------------------------------------------------------------------------
* Bench-side PMOS mirror, L = 1 um, on its own supply
VBS   vbs   0  {vdd}
IREF  pref  0  1u
XMBR  pref  pref  vbs  vbs  sg13_lv_pmos  w=2u  l=1u
XMBO  ibo   pref  vbs  vbs  sg13_lv_pmos  w=2u  l=1u
VIB  ibo  ibias  0

*--------------------------------------------------------------------------
* Stimulus
*--------------------------------------------------------------------------
* 100 ps edges
* then a wake at 3900 ns, and at 5100 ns a SLEEP pulse of 50 ns, shorter
* than the clear (a bad input): it falls while the wordlines are high
VSLP sleep 0 PWL(0 {vdd} 200n {vdd} 200.1n 0 1400n 0 1400.1n {vdd} 3900n {vdd} 3900.1n 0 5100n 0 5100.1n {vdd}
+ 5150n {vdd} 5150.1n 0)

*--------------------------------------------------------------------------
* Blocks
*--------------------------------------------------------------------------
XHDR  vdd_h  0  vvdd  ibias  sleep  hg  nbias  cavrix_header
XBLD  vdd_b  0  vvdd  sleep  hg  cavrix_bleed
XPSW  vdd_p  0  vddp  vvdd  sleep  prst  prstb  clrb  wlcl  blcl  cavrix_psw

*--------------------------------------------------------------------------
* Loads
*--------------------------------------------------------------------------
* 16 cells and 420 fF for the other 240 on VVDD; 0.4 pF and 250 kohm for the
* periphery on VDDP, so that VDDP decays to VSS in sleep as the periphery's
* leakage takes it; 50 fF on each reset line
XC0   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC1   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC2   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC3   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC4   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC5   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC6   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC7   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC8   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC9   0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC10  0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC11  0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC12  0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC13  0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC14  0  0  0  vvdd  vvdd  0  cavrix_bitcell
XC15  0  0  0  vvdd  vvdd  0  cavrix_bitcell
CARR  vvdd  0  420f
CPER  vddp  0  0.4p
RPER  vddp  0  250k
IPRE vddp 0 PULSE(0 150u 700n 0.1n 0.1n 1.8n 20n 35)
CPRST   prst   0  50f
CPRSTB  prstb  0  50f
* Flash clear controls: 16 nand2_2 inputs, 16 columns' cut and clear
* devices, 16 wordline clamps, each with its wire
CCLRB   clrb   0  0.2p
CBLCL   blcl   0  0.4p
CWLCL   wlcl   0  30f

*--------------------------------------------------------------------------
* Defined power-down start (R6)
*--------------------------------------------------------------------------
* .ic without uic: ngspice holds these nodes through the initial operating
* point. With uic the PSP models' inner gate nodes start at 0 V.
.ic v(vdd_h)={vdd} v(vdd_b)={vdd} v(vdd_p)={vdd} v(hg)={vdd} v(nbias)=0 v(vvdd)=0 v(vddp)=0
+ v(xhdr.sleepb)=0 v(xhdr.nst)=0
+ v(xbld.pdb)=0 v(xbld.en)=0 v(xbld.en1)={vdd} v(xbld.sbg)={vdd} v(xbld.sg1)={vdd} v(xbld.lx)=0
+ v(xbld.lx1)={vdd} v(xbld.hgs)=0 v(xbld.db)={vdd} v(xbld.qa)={vdd} v(xbld.qb)=0 v(xbld.rsh)={vdd}
+ v(xpsw.swb)=0 v(xpsw.swg)={vdd} v(xpsw.db)={vdd} v(xpsw.vus)=0 v(xpsw.vd1)={vdd} v(xpsw.vud)=0
+ v(xpsw.en)=0 v(xpsw.vupl)=0 v(xpsw.ly)={vdd} v(xpsw.ly1)={vdd} v(prst)={vdd} v(prstb)=0
+ v(xpsw.qa)={vdd} v(xpsw.qb)=0 v(xpsw.rsv)={vdd}
+ v(xpsw.pdb)=0 v(xpsw.go)={vdd} v(xpsw.s1n)=0 v(xpsw.s1)={vdd} v(xpsw.t1b)=0 v(xpsw.t1)={vdd} v(xpsw.s2n)=0
+ v(xpsw.s2)={vdd} v(xpsw.t2b)=0 v(xpsw.t2)={vdd} v(xpsw.s3n)=0 v(xpsw.s3)={vdd} v(xpsw.pslpb)=0
+ v(xpsw.pslp)={vdd} v(xpsw.wlon)=0 v(clrb)=0 v(wlcl)={vdd} v(xpsw.clrbn)={vdd} v(xpsw.blclb)=0 v(blcl)={vdd}

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.save v(vdd) v(vvdd) v(hg) v(nbias) v(vddp) v(prst) v(prstb) v(xbld.sbg) v(ibias)
+ v(clrb) v(wlcl) v(blcl) v(xpsw.pslp) v(xpsw.go)
+ i(VSUP) i(VIB) i(VHDR) i(VBLD) i(VPSW)

*--------------------------------------------------------------------------
* Simulation and measures
*--------------------------------------------------------------------------
.tran 0.1n 5600n
* Guards: the power-down state just before the wake
.meas tran vvdd_prewake find v(vvdd) at=199n
.meas tran vvdd_prewake_mv param='vvdd_prewake*1e3'
.meas tran vddp_prewake_max max v(vddp) from=0 to=199n
.meas tran vddp_prewake_mv param='vddp_prewake_max*1e3'
.meas tran hg_prewake_min min v(hg) from=0 to=199n
.meas tran hg_prewake_drop_mv param='(vdd-hg_prewake_min)*1e3'
.meas tran sbg_prewake find v(xbld.sbg) at=199n
.meas tran prst_prewake find v(prst) at=199n
* Wake: SLEEP falls at 200.05 ns
.meas tran t_w95 when v(vvdd)='0.95*vdd' rise=1 td=200n
.meas tran t_r10 when v(vvdd)='0.1*vdd' rise=1 td=200n
.meas tran t_r90 when v(vvdd)='0.9*vdd' rise=1 td=200n
.meas tran wake_ns param='(t_w95-200.05n)*1e9'
.meas tran ramp_ns param='(t_r90-t_r10)*1e9'
* Break-before-make at wake
.meas tran t_sboff when v(xbld.sbg)=0.3 fall=1 td=200n
.meas tran t_hg100 when v(hg)='vdd-0.1' fall=1 td=200n
.meas tran bbm_wake_ns param='(t_hg100-t_sboff)*1e9'
* VDDP and PRST at wake
.meas tran t_p90 when v(vddp)='0.9*vdd' rise=1 td=200n
.meas tran t_p10 when v(vddp)='0.1*vdd' cross=1 td=200n
.meas tran t_prst when v(prst)='vdd/2' fall=1 td=200n
.meas tran vddp_rise_ns param='(t_p90-200.05n)*1e9'
.meas tran vddp_ramp_ns param='(t_p90-t_p10)*1e9'
.meas tran prst_release_ns param='(t_prst-200.05n)*1e9'
* VDDP droop under precharge pulses
.meas tran vddp_pre avg v(vddp) from=680n to=700n
.meas tran vddp_min min v(vddp) from=700n to=1400n
.meas tran vddp_droop_mv param='(vddp_pre-vddp_min)*1e3'
.meas tran vvdd_awake avg v(vvdd) from=1300n to=1400n
.meas tran hg_awake avg v(hg) from=1300n to=1400n
.meas tran nbias_awake avg v(nbias) from=1300n to=1400n
.meas tran ib_awake avg i(VIB) from=1300n to=1400n
* Power-down entry: SLEEP rises at 1400.05 ns
.meas tran t_prst_hi when v(prst)='vdd/2' rise=1 td=1400n
.meas tran prst_set_ns param='(t_prst_hi-1400.05n)*1e9'
.meas tran t_sbon when v(xbld.sbg)=0.3 rise=1 td=1400n
.meas tran sb_on_ns param='(t_sbon-1400.05n)*1e9'
.meas tran hg_at_sbon find v(hg) when v(xbld.sbg)=0.3 rise=1 td=1400n
.meas tran vdd_at_sbon find v(vdd) when v(xbld.sbg)=0.3 rise=1 td=1400n
.meas tran hg_sense_mv param='(vdd_at_sbon-hg_at_sbon)*1e3'
.meas tran t_v20 when v(vvdd)=0.02 fall=1 td=1400n
.meas tran t_vvdd20_ns param='(t_v20-1400.05n)*1e9'
* Flash clear at the power-down entry: wordlines forced high (CLRB low),
* then released (CLRB at 90%: wordlines at VSS), then the periphery switch
* opens (PSLP)
.meas tran t_go when v(xpsw.go)='vdd/2' rise=1 td=1400n
.meas tran t_clr_on when v(clrb)='vdd/2' fall=1 td=1400n
.meas tran t_clr_off when v(clrb)='vdd/2' rise=1 td=1400n
.meas tran t_pslp when v(xpsw.pslp)='vdd/2' rise=1 td=1400n
.meas tran t_blcl when v(blcl)='vdd/2' rise=1 td=1400n
.meas tran go_ns param='(t_go-1400.05n)*1e9'
.meas tran clear_on_ns param='(t_clr_on-1400.05n)*1e9'
.meas tran clear_off_ns param='(t_clr_off-1400.05n)*1e9'
.meas tran clear_pulse_ns param='(t_clr_off-t_clr_on)*1e9'
.meas tran t_clr_hi when v(clrb)='0.9*vdd' rise=1 td=1400n
.meas tran pslp_after_clear_ns param='(t_pslp-t_clr_hi)*1e9'
.meas tran blcl_ns param='(t_blcl-1400.05n)*1e9'
.meas tran vvdd_at_go find v(vvdd) when v(xpsw.go)='vdd/2' rise=1 td=1400n
.meas tran vvdd_at_clear find v(vvdd) when v(clrb)='vdd/2' fall=1 td=1400n
.meas tran vvdd_at_go_mv param='vvdd_at_go*1e3'
.meas tran vvdd_at_clear_mv param='vvdd_at_clear*1e3'
.meas tran vddp_at_clear_end find v(vddp) when v(clrb)='vdd/2' rise=1 td=1400n
.meas tran wlcl_at_clear find v(wlcl) when v(clrb)=0.1 fall=1 td=1400n
* Power-down currents, last 200 ns
.meas tran i_vsup avg i(VSUP) from=3700n to=3900n
.meas tran i_vib avg i(VIB) from=3700n to=3900n
.meas tran i_hdr avg i(VHDR) from=3700n to=3900n
.meas tran i_bld avg i(VBLD) from=3700n to=3900n
.meas tran i_psw avg i(VPSW) from=3700n to=3900n
.meas tran i_pd_na param='(i_vib-i_vsup)*1e9'
.meas tran i_pd_vdd_na param='-i_vsup*1e9'
.meas tran i_pd_ibias_na param='i_vib*1e9'
.meas tran i_pd_hdr_na param='i_hdr*1e9'
.meas tran i_pd_bld_na param='i_bld*1e9'
.meas tran i_pd_psw_na param='i_psw*1e9'
.meas tran vvdd_pd avg v(vvdd) from=3700n to=3900n
.meas tran vddp_pd avg v(vddp) from=3700n to=3900n
.meas tran vvdd_pd_mv param='vvdd_pd*1e3'
.meas tran vddp_pd_mv param='vddp_pd*1e3'
* Aborted clear: SLEEP rises at 5100.05 ns and falls at 5150.05 ns, while
* the wordlines are high. The clear stops, the bitlines are released after
* the wordlines fall, VDDP stays up and the wake that follows is a normal one.
.meas tran ab_clr_on when v(clrb)='vdd/2' fall=1 td=5100n
.meas tran ab_clr_off when v(clrb)='vdd/2' rise=1 td=5150n
.meas tran ab_blcl_off when v(blcl)='vdd/2' fall=1 td=5150n
.meas tran ab_wlon_ns param='(ab_clr_on-5100.05n)*1e9'
.meas tran ab_wl_release_ns param='(ab_clr_off-5150.05n)*1e9'
.meas tran ab_bl_release_ns param='(ab_blcl_off-5150.05n)*1e9'
.meas tran ab_pslp_max max v(xpsw.pslp) from=5100n to=5600n
.meas tran ab_vddp_min min v(vddp) from=5100n to=5600n
.meas tran ab_t_prst when v(prst)='vdd/2' fall=1 td=5150n
.meas tran ab_prst_release_ns param='(ab_t_prst-5150.05n)*1e9'
.meas tran ab_vvdd_min min v(vvdd) from=5100n to=5300n
.meas tran ab_t_w95 when v(vvdd)='0.95*vdd' rise=1 td=5150n
.meas tran ab_wake_ns param='(ab_t_w95-5150.05n)*1e9'
.end
