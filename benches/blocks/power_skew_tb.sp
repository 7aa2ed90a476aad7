Cavrix skew bleed block bench
*==========================================================================
* power_skew_tb.sp   skew descent, node lag and wake of the power blocks
*==========================================================================

* The 240 cells that are not probed are one m=240 instance: their leakage
* sets the descent at the fast corners. The deck runs on the mismatch draw
* of seed 1 (benches/blocks/run.py): identical cells would power up at
* their metastable point at the wake and draw crowbar current there.
.option method=gear reltol=1e-4

*--------------------------------------------------------------------------
* Supply and bias
*--------------------------------------------------------------------------
* supply: 1 ohm and 1 nH, one 0 V branch per block
VSUP vsup 0 {vdd}
RSUP vsup vsl 1
LSUP vsl vdd 1n
CVSL vsl 0 1f       ; for the solver only: the R-L node has no capacitance ('timestep too small')
VHDR vdd vdd_h 0
VBLD vdd vdd_b 0
VPSW vdd vdd_p 0

* IBIAS: bench-side PMOS mirror, L = 1 um, 1 uA
VBS  vbs 0 {vdd}
IREF pref 0 1u
XMBR pref pref vbs vbs sg13_lv_pmos w=2u l=1u
XMBO ibo  pref vbs vbs sg13_lv_pmos w=2u l=1u
VIB  ibo ibias 0

*--------------------------------------------------------------------------
* Stimulus
*--------------------------------------------------------------------------
* skew bleed from 100 ns, wake at 140 us
VSLP sleep 0 PWL(0 0 100n 0 100.1n {vdd} 140u {vdd} 140.0001u 0)
VBLD_IN bleed 0 0

*--------------------------------------------------------------------------
* Blocks and array
*--------------------------------------------------------------------------
XHDR vdd_h 0 vvdd ibias sleep bleed hg nbias cavrix_header
XBLD vdd_b 0 vvdd sleep bleed hg nbias cavrix_bleed
XPSW vdd_p 0 vddp sleep prst prstb cavrix_psw

* 16 cells probed, 240 as one instance; VDDP load a periphery stand-in
XC0  0 0 0 vvdd 0 cavrix_bitcell
XC1  0 0 0 vvdd 0 cavrix_bitcell
XC2  0 0 0 vvdd 0 cavrix_bitcell
XC3  0 0 0 vvdd 0 cavrix_bitcell
XC4  0 0 0 vvdd 0 cavrix_bitcell
XC5  0 0 0 vvdd 0 cavrix_bitcell
XC6  0 0 0 vvdd 0 cavrix_bitcell
XC7  0 0 0 vvdd 0 cavrix_bitcell
XC8  0 0 0 vvdd 0 cavrix_bitcell
XC9  0 0 0 vvdd 0 cavrix_bitcell
XC10 0 0 0 vvdd 0 cavrix_bitcell
XC11 0 0 0 vvdd 0 cavrix_bitcell
XC12 0 0 0 vvdd 0 cavrix_bitcell
XC13 0 0 0 vvdd 0 cavrix_bitcell
XC14 0 0 0 vvdd 0 cavrix_bitcell
XC15 0 0 0 vvdd 0 cavrix_bitcell
XCR  0 0 0 vvdd 0 cavrix_bitcell m=240
CPER vddp 0 0.4p
RPER vddp 0 250k
CPRST prst 0 50f
CPRSTB prstb 0 50f

*--------------------------------------------------------------------------
* Awake start, ones written
*--------------------------------------------------------------------------
.ic v(vdd)={vdd} v(vdd_h)={vdd} v(vdd_b)={vdd} v(vdd_p)={vdd} v(hg)=0 v(vvdd)={vdd} v(vddp)={vdd}
+ v(xhdr.pdb)={vdd} v(xhdr.pd)=0 v(xhdr.sleepb)={vdd}
+ v(xbld.pdb)={vdd} v(xbld.en)=0 v(xbld.sbg)=0 v(xbld.lx)={vdd} v(xbld.hgs)=0 v(xbld.db)={vdd}
+ v(xbld.qa)={vdd} v(xbld.qb)=0 v(xbld.rsh)={vdd} v(xbld.slb)={vdd} v(xbld.sk)=0 v(xbld.skb)={vdd}
+ v(xbld.vcw)={vdd}
+ v(xpsw.swb)={vdd} v(xpsw.swg)=0 v(xpsw.en)=0 v(xpsw.vupl)={vdd} v(xpsw.ly)=0 v(prst)=0 v(prstb)={vdd}
+ v(xpsw.db)={vdd} v(xpsw.vus)=0 v(xpsw.qa)={vdd} v(xpsw.qb)=0 v(xpsw.rsv)={vdd}
+ v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd}
+ v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0
+ v(xc15.q)={vdd} v(xc15.qb)=0 v(xcr.q)={vdd} v(xcr.qb)=0

.save v(vvdd) v(hg) v(nbias) v(xcr.q) i(VSUP) i(VIB)
+ v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q)
+ v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)

*--------------------------------------------------------------------------
* Simulation and measures
*--------------------------------------------------------------------------
.tran 20n 141u 0 50n
* guard: awake start, header on, ones held
.meas tran vvdd_start find v(vvdd) at=90n
.meas tran q0_start find v(xc0.q) at=90n
* descent of VVDD (SLEEP rises at 100.05 ns); rates in mV/us
.meas tran t_v100 when v(vvdd)='vdd-0.1' fall=1 td=100n
.meas tran t_v09 when v(vvdd)=0.9 fall=1 td=100n
.meas tran t_v06 when v(vvdd)=0.6 fall=1 td=100n
.meas tran t_v04 when v(vvdd)=0.4 fall=1 td=100n
.meas tran t_v03 when v(vvdd)=0.3 fall=1 td=100n
.meas tran t_v02 when v(vvdd)=0.2 fall=1 td=100n
.meas tran t_v015 when v(vvdd)=0.15 fall=1 td=100n
.meas tran t_v01 when v(vvdd)=0.1 fall=1 td=100n
.meas tran rate_top_mv_us param='(vdd-0.1-0.9)*1e-3/(t_v09-t_v100)'
.meas tran rate_06_04_mv_us param='0.2e-3/(t_v04-t_v06)'
.meas tran rate_04_03_mv_us param='0.1e-3/(t_v03-t_v04)'
.meas tran rate_03_02_mv_us param='0.1e-3/(t_v02-t_v03)'
.meas tran rate_02_015_mv_us param='0.05e-3/(t_v015-t_v02)'
.meas tran rate_015_01_mv_us param='0.05e-3/(t_v01-t_v015)'
.meas tran t_to_03_us param='(t_v03-100.05n)*1e6'
.meas tran t_to_02_us param='(t_v02-100.05n)*1e6'
* node lag of the written-high nodes behind VVDD at 0.3, 0.2 and 0.15 V: Q - VVDD (positive: Q trails VVDD
* down), each of the 16 cells; a cell that has already flipped to its own value shows Q near VSS
.meas tran q0_at03 find v(xc0.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q1_at03 find v(xc1.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q2_at03 find v(xc2.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q3_at03 find v(xc3.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q4_at03 find v(xc4.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q5_at03 find v(xc5.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q6_at03 find v(xc6.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q7_at03 find v(xc7.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q8_at03 find v(xc8.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q9_at03 find v(xc9.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q10_at03 find v(xc10.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q11_at03 find v(xc11.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q12_at03 find v(xc12.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q13_at03 find v(xc13.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q14_at03 find v(xc14.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q15_at03 find v(xc15.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran qr_at03 find v(xcr.q) when v(vvdd)=0.3 fall=1 td=100n
.meas tran q0_at02 find v(xc0.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q1_at02 find v(xc1.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q2_at02 find v(xc2.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q3_at02 find v(xc3.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q4_at02 find v(xc4.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q5_at02 find v(xc5.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q6_at02 find v(xc6.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q7_at02 find v(xc7.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q8_at02 find v(xc8.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q9_at02 find v(xc9.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q10_at02 find v(xc10.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q11_at02 find v(xc11.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q12_at02 find v(xc12.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q13_at02 find v(xc13.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q14_at02 find v(xc14.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q15_at02 find v(xc15.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran qr_at02 find v(xcr.q) when v(vvdd)=0.2 fall=1 td=100n
.meas tran q0_at015 find v(xc0.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q1_at015 find v(xc1.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q2_at015 find v(xc2.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q3_at015 find v(xc3.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q4_at015 find v(xc4.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q5_at015 find v(xc5.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q6_at015 find v(xc6.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q7_at015 find v(xc7.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q8_at015 find v(xc8.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q9_at015 find v(xc9.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q10_at015 find v(xc10.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q11_at015 find v(xc11.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q12_at015 find v(xc12.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q13_at015 find v(xc13.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q14_at015 find v(xc14.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran q15_at015 find v(xc15.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran qr_at015 find v(xcr.q) when v(vvdd)=0.15 fall=1 td=100n
.meas tran lag0_03_mv param='(q0_at03-0.3)*1e3'
.meas tran lagr_03_mv param='(qr_at03-0.3)*1e3'
.meas tran lag0_02_mv param='(q0_at02-0.2)*1e3'
.meas tran lagr_02_mv param='(qr_at02-0.2)*1e3'
.meas tran lag0_015_mv param='(q0_at015-0.15)*1e3'
.meas tran lagr_015_mv param='(qr_at015-0.15)*1e3'
* VVDD reached at the wake, and the wake from the skew floor (SLEEP falls at 140.00005 us)
.meas tran vvdd_floor find v(vvdd) at=139.99u
.meas tran vvdd_floor_mv param='vvdd_floor*1e3'
.meas tran t_w95 when v(vvdd)='0.95*vdd' rise=1 td=140u
.meas tran wake_skew_ns param='(t_w95-140.00005u)*1e9'
* supply and IBIAS pin current in the skew bleed (bias leg on, sink on)
.meas tran i_vsup_skew avg i(VSUP) from=20u to=40u
.meas tran i_vib_skew avg i(VIB) from=20u to=40u
.end
