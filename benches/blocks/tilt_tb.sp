Cavrix tilt block bench
*==========================================================================
* tilt_tb.sp   split rail: codes, signs, tie and power-down
*==========================================================================

.option method=gear reltol=1e-5 klu

*--------------------------------------------------------------------------
* Supply
*--------------------------------------------------------------------------
* Ideal source through 1 ohm and 1 nH, one 0 V branch per block
VSUP  vsup  0      {vdd}
RSUP  vsup  vsl    1
LSUP  vsl   vdd    1n
CVSL  vsl   0      1f     ; for the solver only: the R-L node has no capacitance
VHDR  vdd   vdd_h  0
VBLD  vdd   vdd_b  0
VTLT  vdd   vdd_t  0

*--------------------------------------------------------------------------
* Bias current
*--------------------------------------------------------------------------
* Bench-side PMOS mirror, L = 1 um, on its own supply
VBS   vbs   0  {vdd}
IREF  pref  0  1u
XMBR  pref  pref  vbs  vbs  sg13_lv_pmos  w=2u  l=1u
XMBO  ibo   pref  vbs  vbs  sg13_lv_pmos  w=2u  l=1u
VIB   ibo   ibias  0

*--------------------------------------------------------------------------
* Stimulus
*--------------------------------------------------------------------------
* A wake every 1200 ns, SLEEP low from 300 ns into it; codes and signs
* 0+, 1+, 1-, 8+, 8-, 24+, 24-, 63+, 63-, 24+; in the last, the
* inputs change 150 and 550 ns after the SLEEP fall. Pins through 2 kohm and 10 fF.
VSLP  sleep_d  0  PWL(0 {vdd} 300n {vdd} 300.1n 0 1200n 0 1200.1n {vdd} 1500n {vdd} 1500.1n 0 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 6000n 0 6000.1n {vdd} 6300n {vdd} 6300.1n 0 7200n 0 7200.1n {vdd} 7500n {vdd} 7500.1n 0 8400n 0 8400.1n {vdd} 8700n {vdd} 8700.1n 0 9600n 0 9600.1n {vdd} 9900n {vdd} 9900.1n 0 10800n 0 10800.1n {vdd} 11100n {vdd} 11100.1n 0 12000n 0 12000.1n {vdd})
VT0    tilt0_d  0  PWL(0 0 1220n 0 1220.1n {vdd} 3620n {vdd} 3620.1n 0 8420n 0 8420.1n {vdd} 10820n {vdd} 10820.1n 0 11250n 0 11250.1n {vdd} 11650n {vdd} 11650.1n 0)
VT1    tilt1_d  0  PWL(0 0 8420n 0 8420.1n {vdd} 10820n {vdd} 10820.1n 0 11250n 0 11250.1n {vdd} 11650n {vdd} 11650.1n 0)
VT2    tilt2_d  0  PWL(0 0 8420n 0 8420.1n {vdd} 10820n {vdd} 10820.1n 0 11250n 0 11250.1n {vdd} 11650n {vdd} 11650.1n 0)
VT3    tilt3_d  0  PWL(0 0 3620n 0 3620.1n {vdd} 12020n {vdd} 12020.1n 0)
VT4    tilt4_d  0  PWL(0 0 6020n 0 6020.1n {vdd} 11650n {vdd} 11650.1n 0)
VT5    tilt5_d  0  PWL(0 0 8420n 0 8420.1n {vdd} 10820n {vdd} 10820.1n 0 11250n 0 11250.1n {vdd} 11650n {vdd} 11650.1n 0)
VTP    tpol_d  0  PWL(0 0 20n 0 20.1n {vdd} 2420n {vdd} 2420.1n 0 3620n 0 3620.1n {vdd} 4820n {vdd} 4820.1n 0 6020n 0 6020.1n {vdd} 7220n {vdd} 7220.1n 0 8420n 0 8420.1n {vdd} 9620n {vdd} 9620.1n 0 10820n 0 10820.1n {vdd} 11250n {vdd} 11250.1n 0)
Rsleep  sleep_d  sleep  2k
Csleep  sleep  0  10f
Rtilt0  tilt0_d  tilt0  2k
Ctilt0  tilt0  0  10f
Rtilt1  tilt1_d  tilt1  2k
Ctilt1  tilt1  0  10f
Rtilt2  tilt2_d  tilt2  2k
Ctilt2  tilt2  0  10f
Rtilt3  tilt3_d  tilt3  2k
Ctilt3  tilt3  0  10f
Rtilt4  tilt4_d  tilt4  2k
Ctilt4  tilt4  0  10f
Rtilt5  tilt5_d  tilt5  2k
Ctilt5  tilt5  0  10f
Rtpol   tpol_d  tpol  2k
Ctpol   tpol  0  10f

*--------------------------------------------------------------------------
* Blocks
*--------------------------------------------------------------------------
XHDR  vdd_h  0  vvdd  ibias  sleep  hg  nbias  cavrix_header
XBLD  vdd_b  0  vvdd  sleep  hg  cavrix_bleed
XDUT  vdd_t  0  vvdd  vvddr  sleep  tilt0 tilt1 tilt2 tilt3 tilt4 tilt5 tpol  nbias  cavrix_tilt

*--------------------------------------------------------------------------
* Array load
*--------------------------------------------------------------------------
* The array's charge as lumped capacitors: VVDD besides the bleed's 2 pF,
* VVDDR the right halves and 88 fF of wire (2.1 to 2.5 uA on average while
* VVDD passes 0.2 to 0.8 V, whole array, tt and ff_hot, seed 3).
CVV   vvdd   0  0.7p
CVR   vvddr  0  0.32p

*--------------------------------------------------------------------------
* Defined power-down start
*--------------------------------------------------------------------------
.ic v(hg)={vdd} v(nbias)=0 v(vvdd)=0 v(vvddr)=0
+ v(xbld.pdb)=0 v(xbld.en)=0 v(xbld.en1)={vdd} v(xbld.sbg)={vdd} v(xbld.sg1)={vdd} v(xbld.lx)=0
+ v(xbld.lx1)={vdd} v(xbld.hgs)=0 v(xbld.db)={vdd} v(xbld.qa)={vdd} v(xbld.qb)=0 v(xbld.rsh)={vdd}

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.save v(vvdd) v(vvddr) v(sleep) v(xdut.tie) i(VTLT)

*--------------------------------------------------------------------------
* Simulation and figures
*--------------------------------------------------------------------------
.tran 0.2n 14600n
.csparam vddc={vdd}
.control
run
let tth = 0.5 * vddc
let t95 = 0.95 * vddc
rusage time
let split = (v(vvddr) - v(vvdd)) * 1e3
let fails = 0
* wake 0: c0p
meas tran split_after_c0p_mv avg split from=1100n to=1200n
meas tran vvdd_dead_c0p find v(vvdd) at=360n
let dead_mv_c0p = vvdd_dead_c0p * 1e3
meas tran t_w95_c0p when v(vvdd)=$&t95 rise=1 from=300n to=1200n
let wake_ns_c0p = (t_w95_c0p - 300.05e-9) * 1e9
meas tran split_c0p_v2_mv find split when v(vvdd)=0.2 rise=1 from=300n to=1200n
meas tran split_c0p_v4_mv find split when v(vvdd)=0.4 rise=1 from=300n to=1200n
meas tran split_c0p_v6_mv find split when v(vvdd)=0.6 rise=1 from=300n to=1200n
meas tran split_c0p_v8_mv find split when v(vvdd)=0.8 rise=1 from=300n to=1200n
meas tran t_c0_hi when v(vvdd)=$&t95 rise=1 from=300n to=1200n
meas tran split_c0_max max split from=300n to=1200n
meas tran split_c0_min min split from=300n to=1200n
* wake 1: c1p
meas tran t_tie_c1p when v(xdut.tie)=$&tth rise=1 from=1500n to=2400n
meas tran vvdd_tie_c1p find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=1500n to=2400n
let tie_ns_c1p = (t_tie_c1p - 1500.05e-9) * 1e9
let tie_pct_c1p = vvdd_tie_c1p / vddc * 100
meas tran split_after_c1p_mv avg split from=2300n to=2400n
meas tran vvdd_dead_c1p find v(vvdd) at=1560n
let dead_mv_c1p = vvdd_dead_c1p * 1e3
meas tran t_w95_c1p when v(vvdd)=$&t95 rise=1 from=1500n to=2400n
let wake_ns_c1p = (t_w95_c1p - 1500.05e-9) * 1e9
meas tran split_c1p_v2_mv find split when v(vvdd)=0.2 rise=1 from=1500n to=2400n
meas tran split_c1p_v4_mv find split when v(vvdd)=0.4 rise=1 from=1500n to=2400n
meas tran split_c1p_v6_mv find split when v(vvdd)=0.6 rise=1 from=1500n to=2400n
meas tran split_c1p_v8_mv find split when v(vvdd)=0.8 rise=1 from=1500n to=2400n
* wake 2: c1n
meas tran t_tie_c1n when v(xdut.tie)=$&tth rise=1 from=2700n to=3600n
meas tran vvdd_tie_c1n find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=2700n to=3600n
let tie_ns_c1n = (t_tie_c1n - 2700.05e-9) * 1e9
let tie_pct_c1n = vvdd_tie_c1n / vddc * 100
meas tran split_after_c1n_mv avg split from=3500n to=3600n
meas tran vvdd_dead_c1n find v(vvdd) at=2760n
let dead_mv_c1n = vvdd_dead_c1n * 1e3
meas tran t_w95_c1n when v(vvdd)=$&t95 rise=1 from=2700n to=3600n
let wake_ns_c1n = (t_w95_c1n - 2700.05e-9) * 1e9
meas tran split_c1n_v2_mv find split when v(vvdd)=0.2 rise=1 from=2700n to=3600n
meas tran split_c1n_v4_mv find split when v(vvdd)=0.4 rise=1 from=2700n to=3600n
meas tran split_c1n_v6_mv find split when v(vvdd)=0.6 rise=1 from=2700n to=3600n
meas tran split_c1n_v8_mv find split when v(vvdd)=0.8 rise=1 from=2700n to=3600n
* wake 3: c8p
meas tran t_tie_c8p when v(xdut.tie)=$&tth rise=1 from=3900n to=4800n
meas tran vvdd_tie_c8p find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=3900n to=4800n
let tie_ns_c8p = (t_tie_c8p - 3900.05e-9) * 1e9
let tie_pct_c8p = vvdd_tie_c8p / vddc * 100
meas tran split_after_c8p_mv avg split from=4700n to=4800n
meas tran vvdd_dead_c8p find v(vvdd) at=3960n
let dead_mv_c8p = vvdd_dead_c8p * 1e3
meas tran t_w95_c8p when v(vvdd)=$&t95 rise=1 from=3900n to=4800n
let wake_ns_c8p = (t_w95_c8p - 3900.05e-9) * 1e9
meas tran split_c8p_v2_mv find split when v(vvdd)=0.2 rise=1 from=3900n to=4800n
meas tran split_c8p_v4_mv find split when v(vvdd)=0.4 rise=1 from=3900n to=4800n
meas tran split_c8p_v6_mv find split when v(vvdd)=0.6 rise=1 from=3900n to=4800n
meas tran split_c8p_v8_mv find split when v(vvdd)=0.8 rise=1 from=3900n to=4800n
* wake 4: c8n
meas tran t_tie_c8n when v(xdut.tie)=$&tth rise=1 from=5100n to=6000n
meas tran vvdd_tie_c8n find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=5100n to=6000n
let tie_ns_c8n = (t_tie_c8n - 5100.05e-9) * 1e9
let tie_pct_c8n = vvdd_tie_c8n / vddc * 100
meas tran split_after_c8n_mv avg split from=5900n to=6000n
meas tran vvdd_dead_c8n find v(vvdd) at=5160n
let dead_mv_c8n = vvdd_dead_c8n * 1e3
meas tran t_w95_c8n when v(vvdd)=$&t95 rise=1 from=5100n to=6000n
let wake_ns_c8n = (t_w95_c8n - 5100.05e-9) * 1e9
meas tran split_c8n_v2_mv find split when v(vvdd)=0.2 rise=1 from=5100n to=6000n
meas tran split_c8n_v4_mv find split when v(vvdd)=0.4 rise=1 from=5100n to=6000n
meas tran split_c8n_v6_mv find split when v(vvdd)=0.6 rise=1 from=5100n to=6000n
meas tran split_c8n_v8_mv find split when v(vvdd)=0.8 rise=1 from=5100n to=6000n
* wake 5: c24p
meas tran t_tie_c24p when v(xdut.tie)=$&tth rise=1 from=6300n to=7200n
meas tran vvdd_tie_c24p find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=6300n to=7200n
let tie_ns_c24p = (t_tie_c24p - 6300.05e-9) * 1e9
let tie_pct_c24p = vvdd_tie_c24p / vddc * 100
meas tran split_after_c24p_mv avg split from=7100n to=7200n
meas tran vvdd_dead_c24p find v(vvdd) at=6360n
let dead_mv_c24p = vvdd_dead_c24p * 1e3
meas tran t_w95_c24p when v(vvdd)=$&t95 rise=1 from=6300n to=7200n
let wake_ns_c24p = (t_w95_c24p - 6300.05e-9) * 1e9
meas tran split_c24p_v2_mv find split when v(vvdd)=0.2 rise=1 from=6300n to=7200n
meas tran split_c24p_v4_mv find split when v(vvdd)=0.4 rise=1 from=6300n to=7200n
meas tran split_c24p_v6_mv find split when v(vvdd)=0.6 rise=1 from=6300n to=7200n
meas tran split_c24p_v8_mv find split when v(vvdd)=0.8 rise=1 from=6300n to=7200n
* wake 6: c24n
meas tran t_tie_c24n when v(xdut.tie)=$&tth rise=1 from=7500n to=8400n
meas tran vvdd_tie_c24n find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=7500n to=8400n
let tie_ns_c24n = (t_tie_c24n - 7500.05e-9) * 1e9
let tie_pct_c24n = vvdd_tie_c24n / vddc * 100
meas tran split_after_c24n_mv avg split from=8300n to=8400n
meas tran vvdd_dead_c24n find v(vvdd) at=7560n
let dead_mv_c24n = vvdd_dead_c24n * 1e3
meas tran t_w95_c24n when v(vvdd)=$&t95 rise=1 from=7500n to=8400n
let wake_ns_c24n = (t_w95_c24n - 7500.05e-9) * 1e9
meas tran split_c24n_v2_mv find split when v(vvdd)=0.2 rise=1 from=7500n to=8400n
meas tran split_c24n_v4_mv find split when v(vvdd)=0.4 rise=1 from=7500n to=8400n
meas tran split_c24n_v6_mv find split when v(vvdd)=0.6 rise=1 from=7500n to=8400n
meas tran split_c24n_v8_mv find split when v(vvdd)=0.8 rise=1 from=7500n to=8400n
* wake 7: c63p
meas tran t_tie_c63p when v(xdut.tie)=$&tth rise=1 from=8700n to=9600n
meas tran vvdd_tie_c63p find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=8700n to=9600n
let tie_ns_c63p = (t_tie_c63p - 8700.05e-9) * 1e9
let tie_pct_c63p = vvdd_tie_c63p / vddc * 100
meas tran split_after_c63p_mv avg split from=9500n to=9600n
meas tran vvdd_dead_c63p find v(vvdd) at=8760n
let dead_mv_c63p = vvdd_dead_c63p * 1e3
meas tran t_w95_c63p when v(vvdd)=$&t95 rise=1 from=8700n to=9600n
let wake_ns_c63p = (t_w95_c63p - 8700.05e-9) * 1e9
meas tran split_c63p_v2_mv find split when v(vvdd)=0.2 rise=1 from=8700n to=9600n
meas tran split_c63p_v4_mv find split when v(vvdd)=0.4 rise=1 from=8700n to=9600n
meas tran split_c63p_v6_mv find split when v(vvdd)=0.6 rise=1 from=8700n to=9600n
meas tran split_c63p_v8_mv find split when v(vvdd)=0.8 rise=1 from=8700n to=9600n
* wake 8: c63n
meas tran t_tie_c63n when v(xdut.tie)=$&tth rise=1 from=9900n to=10800n
meas tran vvdd_tie_c63n find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=9900n to=10800n
let tie_ns_c63n = (t_tie_c63n - 9900.05e-9) * 1e9
let tie_pct_c63n = vvdd_tie_c63n / vddc * 100
meas tran split_after_c63n_mv avg split from=10700n to=10800n
meas tran vvdd_dead_c63n find v(vvdd) at=9960n
let dead_mv_c63n = vvdd_dead_c63n * 1e3
meas tran t_w95_c63n when v(vvdd)=$&t95 rise=1 from=9900n to=10800n
let wake_ns_c63n = (t_w95_c63n - 9900.05e-9) * 1e9
meas tran split_c63n_v2_mv find split when v(vvdd)=0.2 rise=1 from=9900n to=10800n
meas tran split_c63n_v4_mv find split when v(vvdd)=0.4 rise=1 from=9900n to=10800n
meas tran split_c63n_v6_mv find split when v(vvdd)=0.6 rise=1 from=9900n to=10800n
meas tran split_c63n_v8_mv find split when v(vvdd)=0.8 rise=1 from=9900n to=10800n
* wake 9: bad
meas tran t_tie_bad when v(xdut.tie)=$&tth rise=1 from=11100n to=12000n
meas tran vvdd_tie_bad find v(vvdd) when v(xdut.tie)=$&tth rise=1 from=11100n to=12000n
let tie_ns_bad = (t_tie_bad - 11100.05e-9) * 1e9
let tie_pct_bad = vvdd_tie_bad / vddc * 100
meas tran split_after_bad_mv avg split from=11900n to=12000n
meas tran vvdd_dead_bad find v(vvdd) at=11160n
let dead_mv_bad = vvdd_dead_bad * 1e3
meas tran t_w95_bad when v(vvdd)=$&t95 rise=1 from=11100n to=12000n
let wake_ns_bad = (t_w95_bad - 11100.05e-9) * 1e9
meas tran split_bad_v2_mv find split when v(vvdd)=0.2 rise=1 from=11100n to=12000n
meas tran split_bad_v4_mv find split when v(vvdd)=0.4 rise=1 from=11100n to=12000n
meas tran split_bad_v6_mv find split when v(vvdd)=0.6 rise=1 from=11100n to=12000n
meas tran split_bad_v8_mv find split when v(vvdd)=0.8 rise=1 from=11100n to=12000n
let step_mv = (split_c63p_v4_mv - split_c63n_v4_mv) / 126
let range_p_mv = split_c63p_v4_mv
let range_n_mv = -split_c63n_v4_mv
let split_c0_mv = max(abs(split_c0_max), abs(split_c0_min))
meas tran i_tilt avg i(VTLT) from=14400n to=14600n
let i_pd_tilt_na = i_tilt * 1e9
echo split_after_c0p_mv = $&split_after_c0p_mv
if abs(split_after_c0p_mv) gt 0.5
  let fails = fails + 1
end
echo wake_ns_c0p = $&wake_ns_c0p
echo dead_vvdd_mv_c0p = $&dead_mv_c0p
echo split_c1p_v2_mv = $&split_c1p_v2_mv
let e = abs(split_c1p_v2_mv - (1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1p_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1p_v4_mv = $&split_c1p_v4_mv
let e = abs(split_c1p_v4_mv - (1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1p_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1p_v6_mv = $&split_c1p_v6_mv
let e = abs(split_c1p_v6_mv - (1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1p_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1p_v8_mv = $&split_c1p_v8_mv
let e = abs(split_c1p_v8_mv - (1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1p_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c1p_mv = $&split_after_c1p_mv
if abs(split_after_c1p_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c1p = $&tie_ns_c1p
echo tie_vvdd_pct_c1p = $&tie_pct_c1p
if tie_pct_c1p lt 95
  let fails = fails + 1
end
echo wake_ns_c1p = $&wake_ns_c1p
echo dead_vvdd_mv_c1p = $&dead_mv_c1p
echo split_c1n_v2_mv = $&split_c1n_v2_mv
let e = abs(split_c1n_v2_mv - (-1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1n_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1n_v4_mv = $&split_c1n_v4_mv
let e = abs(split_c1n_v4_mv - (-1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1n_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1n_v6_mv = $&split_c1n_v6_mv
let e = abs(split_c1n_v6_mv - (-1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1n_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c1n_v8_mv = $&split_c1n_v8_mv
let e = abs(split_c1n_v8_mv - (-1) * 1 * step_mv) / (1 * step_mv) * 100
echo split_c1n_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c1n_mv = $&split_after_c1n_mv
if abs(split_after_c1n_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c1n = $&tie_ns_c1n
echo tie_vvdd_pct_c1n = $&tie_pct_c1n
if tie_pct_c1n lt 95
  let fails = fails + 1
end
echo wake_ns_c1n = $&wake_ns_c1n
echo dead_vvdd_mv_c1n = $&dead_mv_c1n
echo split_c8p_v2_mv = $&split_c8p_v2_mv
let e = abs(split_c8p_v2_mv - (1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8p_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8p_v4_mv = $&split_c8p_v4_mv
let e = abs(split_c8p_v4_mv - (1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8p_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8p_v6_mv = $&split_c8p_v6_mv
let e = abs(split_c8p_v6_mv - (1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8p_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8p_v8_mv = $&split_c8p_v8_mv
let e = abs(split_c8p_v8_mv - (1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8p_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c8p_mv = $&split_after_c8p_mv
if abs(split_after_c8p_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c8p = $&tie_ns_c8p
echo tie_vvdd_pct_c8p = $&tie_pct_c8p
if tie_pct_c8p lt 95
  let fails = fails + 1
end
echo wake_ns_c8p = $&wake_ns_c8p
echo dead_vvdd_mv_c8p = $&dead_mv_c8p
echo split_c8n_v2_mv = $&split_c8n_v2_mv
let e = abs(split_c8n_v2_mv - (-1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8n_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8n_v4_mv = $&split_c8n_v4_mv
let e = abs(split_c8n_v4_mv - (-1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8n_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8n_v6_mv = $&split_c8n_v6_mv
let e = abs(split_c8n_v6_mv - (-1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8n_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c8n_v8_mv = $&split_c8n_v8_mv
let e = abs(split_c8n_v8_mv - (-1) * 8 * step_mv) / (8 * step_mv) * 100
echo split_c8n_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c8n_mv = $&split_after_c8n_mv
if abs(split_after_c8n_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c8n = $&tie_ns_c8n
echo tie_vvdd_pct_c8n = $&tie_pct_c8n
if tie_pct_c8n lt 95
  let fails = fails + 1
end
echo wake_ns_c8n = $&wake_ns_c8n
echo dead_vvdd_mv_c8n = $&dead_mv_c8n
echo split_c24p_v2_mv = $&split_c24p_v2_mv
let e = abs(split_c24p_v2_mv - (1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24p_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24p_v4_mv = $&split_c24p_v4_mv
let e = abs(split_c24p_v4_mv - (1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24p_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24p_v6_mv = $&split_c24p_v6_mv
let e = abs(split_c24p_v6_mv - (1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24p_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24p_v8_mv = $&split_c24p_v8_mv
let e = abs(split_c24p_v8_mv - (1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24p_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c24p_mv = $&split_after_c24p_mv
if abs(split_after_c24p_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c24p = $&tie_ns_c24p
echo tie_vvdd_pct_c24p = $&tie_pct_c24p
if tie_pct_c24p lt 95
  let fails = fails + 1
end
echo wake_ns_c24p = $&wake_ns_c24p
echo dead_vvdd_mv_c24p = $&dead_mv_c24p
echo split_c24n_v2_mv = $&split_c24n_v2_mv
let e = abs(split_c24n_v2_mv - (-1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24n_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24n_v4_mv = $&split_c24n_v4_mv
let e = abs(split_c24n_v4_mv - (-1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24n_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24n_v6_mv = $&split_c24n_v6_mv
let e = abs(split_c24n_v6_mv - (-1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24n_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c24n_v8_mv = $&split_c24n_v8_mv
let e = abs(split_c24n_v8_mv - (-1) * 24 * step_mv) / (24 * step_mv) * 100
echo split_c24n_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c24n_mv = $&split_after_c24n_mv
if abs(split_after_c24n_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c24n = $&tie_ns_c24n
echo tie_vvdd_pct_c24n = $&tie_pct_c24n
if tie_pct_c24n lt 95
  let fails = fails + 1
end
echo wake_ns_c24n = $&wake_ns_c24n
echo dead_vvdd_mv_c24n = $&dead_mv_c24n
echo split_c63p_v2_mv = $&split_c63p_v2_mv
let e = abs(split_c63p_v2_mv - (1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63p_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63p_v4_mv = $&split_c63p_v4_mv
let e = abs(split_c63p_v4_mv - (1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63p_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63p_v6_mv = $&split_c63p_v6_mv
let e = abs(split_c63p_v6_mv - (1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63p_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63p_v8_mv = $&split_c63p_v8_mv
let e = abs(split_c63p_v8_mv - (1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63p_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c63p_mv = $&split_after_c63p_mv
if abs(split_after_c63p_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c63p = $&tie_ns_c63p
echo tie_vvdd_pct_c63p = $&tie_pct_c63p
if tie_pct_c63p lt 95
  let fails = fails + 1
end
echo wake_ns_c63p = $&wake_ns_c63p
echo dead_vvdd_mv_c63p = $&dead_mv_c63p
echo split_c63n_v2_mv = $&split_c63n_v2_mv
let e = abs(split_c63n_v2_mv - (-1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63n_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63n_v4_mv = $&split_c63n_v4_mv
let e = abs(split_c63n_v4_mv - (-1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63n_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63n_v6_mv = $&split_c63n_v6_mv
let e = abs(split_c63n_v6_mv - (-1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63n_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_c63n_v8_mv = $&split_c63n_v8_mv
let e = abs(split_c63n_v8_mv - (-1) * 63 * step_mv) / (63 * step_mv) * 100
echo split_c63n_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_c63n_mv = $&split_after_c63n_mv
if abs(split_after_c63n_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_c63n = $&tie_ns_c63n
echo tie_vvdd_pct_c63n = $&tie_pct_c63n
if tie_pct_c63n lt 95
  let fails = fails + 1
end
echo wake_ns_c63n = $&wake_ns_c63n
echo dead_vvdd_mv_c63n = $&dead_mv_c63n
echo split_bad_v2_mv = $&split_bad_v2_mv
let e = abs(split_bad_v2_mv - 24 * step_mv) / (24 * step_mv) * 100
echo split_bad_v2_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_bad_v4_mv = $&split_bad_v4_mv
let e = abs(split_bad_v4_mv - 24 * step_mv) / (24 * step_mv) * 100
echo split_bad_v4_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_bad_v6_mv = $&split_bad_v6_mv
let e = abs(split_bad_v6_mv - 24 * step_mv) / (24 * step_mv) * 100
echo split_bad_v6_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_bad_v8_mv = $&split_bad_v8_mv
let e = abs(split_bad_v8_mv - 24 * step_mv) / (24 * step_mv) * 100
echo split_bad_v8_err_pct = $&e
if e gt 10
  let fails = fails + 1
end
echo split_after_bad_mv = $&split_after_bad_mv
if abs(split_after_bad_mv) gt 0.5
  let fails = fails + 1
end
echo tie_ns_bad = $&tie_ns_bad
echo tie_vvdd_pct_bad = $&tie_pct_bad
if tie_pct_bad lt 95
  let fails = fails + 1
end
echo wake_ns_bad = $&wake_ns_bad
echo dead_vvdd_mv_bad = $&dead_mv_bad
echo split_c0_max_mv = $&split_c0_mv
if split_c0_mv gt 0.5
  let fails = fails + 1
end
echo step_mv = $&step_mv
if step_mv gt 0.5
  let fails = fails + 1
end
echo range_p_mv = $&range_p_mv
echo range_n_mv = $&range_n_mv
if range_p_mv lt 20
  let fails = fails + 1
end
if range_n_mv lt 20
  let fails = fails + 1
end
echo i_pd_tilt_na = $&i_pd_tilt_na
if i_pd_tilt_na gt 10
  let fails = fails + 1
end
echo tilt_fails = $&fails
rusage everything
.endc
.end
