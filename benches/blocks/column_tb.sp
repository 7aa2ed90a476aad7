Cavrix column block bench
*==========================================================================
* column_tb.sp   one column through reads and writes at 50 MHz
*==========================================================================

.csparam vddc={vdd}
.option method=gear reltol=1e-4

*--------------------------------------------------------------------------
* Device under test
*--------------------------------------------------------------------------
* The 16 cells come first: mismatch draws follow netlist order
XC0   BL  BLB  WL0  VVDD  VVDD  0  cavrix_bitcell
XC1   BL  BLB  WL1  VVDD  VVDD  0  cavrix_bitcell
XC2   BL  BLB  WL2  VVDD  VVDD  0  cavrix_bitcell
XC3   BL  BLB  WL3  VVDD  VVDD  0  cavrix_bitcell
XC4   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC5   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC6   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC7   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC8   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC9   BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC10  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC11  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC12  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC13  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC14  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
XC15  BL  BLB  0    VVDD  VVDD  0  cavrix_bitcell
CW_BL   BL   0  10f  ; bitline wire, estimate
CW_BLB  BLB  0  10f  ; bitline wire, estimate
XCOL  BL  BLB  PREB  WEN  D  0  VDDP  0  cavrix_column
XSA  BL  BLB  SAE  PRST  Q  VDDP  VAON  0  cavrix_sa
CQ  Q  0  10f  ; Q pin and the next input, estimate

*--------------------------------------------------------------------------
* Supplies
*--------------------------------------------------------------------------
VVVDD  VVDD  0  {vdd}
VAON   VAON  0  {vdd}  ; VDD pin of the sense amplifier (isolation gate only)
VVDDP VDDP 0 PWL(0 {vdd} 256n {vdd} 258n 0)          ; VDDP switched off at the end

*--------------------------------------------------------------------------
* Control signals
*--------------------------------------------------------------------------
* Edges from a rise at n*20 ns and a fall at n*20 + 10 ns; no CLK
VPRST PRST 0 PWL(0 {vdd} 3n {vdd} 3.1n 0 252n 0 252.1n {vdd})
VPREB PREB 0 PWL(0 0
+ 30n 0 30.1n {vdd} 42n {vdd} 42.1n 0
+ 70n 0 70.1n {vdd} 82n {vdd} 82.1n 0
+ 110n 0 110.1n {vdd} 122n {vdd} 122.1n 0
+ 150n 0 150.1n {vdd} 162n {vdd} 162.1n 0
+ 190n 0 190.1n {vdd} 202n {vdd} 202.1n 0
+ 230n 0 230.1n {vdd} 242n {vdd} 242.1n 0)
VWEN WEN 0 PWL(0 0 110.3n 0 110.4n {vdd} 120.05n {vdd} 120.15n 0 190.3n 0 190.4n {vdd} 200.05n {vdd} 200.15n 0)
VD   D   0 PWL(0 0 190.3n 0 190.4n {vdd} 255n {vdd} 255.1n 0)
VSAE SAE 0 PWL(0 0
+ 40.4n 0 40.5n {vdd} 50n {vdd} 50.1n 0
+ 80.4n 0 80.5n {vdd} 90n {vdd} 90.1n 0
+ 160.4n 0 160.5n {vdd} 170n {vdd} 170.1n 0
+ 240.4n 0 240.5n {vdd} 250n {vdd} 250.1n 0)
VWL0 WL0 0 PWL(0 0 32n 0 32.1n {vdd} 40.05n {vdd} 40.15n 0)
VWL1 WL1 0 PWL(0 0 72n 0 72.1n {vdd} 80.05n {vdd} 80.15n 0)
VWL2 WL2 0 PWL(0 0 112n 0 112.1n {vdd} 120.05n {vdd} 120.15n 0 152n 0 152.1n {vdd} 160.05n {vdd} 160.15n 0)
VWL3 WL3 0 PWL(0 0 192n 0 192.1n {vdd} 200.05n {vdd} 200.15n 0 232n 0 232.1n {vdd} 240.05n {vdd} 240.15n 0)

*--------------------------------------------------------------------------
* Defined start
*--------------------------------------------------------------------------
.ic v(xc0.q)={vdd}  v(xc0.qb)=0   v(xc1.q)=0     v(xc1.qb)={vdd} v(xc2.q)={vdd}  v(xc2.qb)=0
.ic v(xc3.q)=0      v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0   v(xc5.q)=0      v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd}  v(xc6.qb)=0   v(xc7.q)=0     v(xc7.qb)={vdd} v(xc8.q)=0      v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd}  v(xc9.qb)=0   v(xc10.q)=0    v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0  v(xc13.q)={vdd} v(xc13.qb)=0  v(xc14.q)=0     v(xc14.qb)={vdd}
.ic v(xc15.q)=0     v(xc15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(q)=0
.ic v(xsa.ob)={vdd} v(xsa.o)={vdd} v(xsa.dl)={vdd} v(xsa.dr)={vdd} v(xsa.qi)=0 v(xsa.qib)={vdd}
.ic v(xcol.db)={vdd} v(xcol.sink)=0

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.save v(bl) v(blb) v(q) v(preb) v(wl2) v(wl3) v(xsa.qi) i(vaon) i(vprst) i(vvddp)
.save v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb)
.save v(xc4.q) v(xc5.qb) v(xc6.q) v(xc7.qb) v(xc8.qb) v(xc9.q) v(xc10.qb) v(xc11.q)
.save v(xc12.q) v(xc13.q) v(xc14.qb) v(xc15.qb)

*--------------------------------------------------------------------------
* Simulation and measures
*--------------------------------------------------------------------------
.control
tran 10p 400n 0 50p uic

let vh  = 0.5*vddc
let v90 = 0.9*vddc
let v10 = 0.1*vddc
let v50 = vddc - 0.05
* Every measure starts at a sentinel: a failed meas keeps its old value, so
* one left at -999 counts in meas_missing.
foreach m q_r0 q_r1 q_r2 q_r3 tq_r0 tq_r1 tq_r3 qmax_r2 blb_p0 bl_p1
  let $m = -999
end
foreach m bl_p2 bl_p3 blb_p4 blb_p5 trc_p0 trc_p1 trc_p2 trc_p4 tf_w0 tf_w1
  let $m = -999
end
foreach m q2_w0 q3_w1 bl_lo_w0 blb_lo_w1 blb_hi_w0 bl_hi_w1 hi_c4 hi_c5 hi_c6 hi_c7
  let $m = -999
end
foreach m hi_c8 hi_c9 hi_c10 hi_c11 hi_c12 hi_c13 hi_c14 hi_c15 hi_c0 hi_c1
  let $m = -999
end
foreach m bump_r0 bump_r1 kb_hi0 kb_lo0 kb_hi1 kb_lo1 q_rst0 q_rst1 qi_rst i_aon
  let $m = -999
end
foreach m i_prst q_hold1 q_hold0 i_pre_pk q_pre edge_w0 edge_w1
  let $m = -999
end

* Reads: Q at rise + 3 ns against the stored value
meas tran q_r0 find v(q) at=43n
meas tran q_r1 find v(q) at=83n
meas tran q_r2 find v(q) at=163n
meas tran q_r3 find v(q) at=243n
let read_errors = (q_r0 lt vh) + (q_r1 gt vh) + (q_r2 gt vh) + (q_r3 lt vh)
* Q valid: within 10% of its final level
meas tran tq_r0 trig at=40n  targ v(q) val=$&v90 rise=1 td=40n
meas tran tq_r1 trig at=80n  targ v(q) val=$&v10 fall=1 td=80n
meas tran tq_r3 trig at=240n targ v(q) val=$&v90 rise=1 td=240n
meas tran qmax_r2 max v(q) from=160n to=170n
* Q held until the next read evaluates
meas tran q_hold1 min v(q) from=43n to=80.4n
meas tran q_hold0 max v(q) from=83n to=240.4n
let hold_errors = (q_hold1 lt v90) + (q_hold0 gt v10)
let tq_max_ns = 1e9*max(max(tq_r0, tq_r1), tq_r3)
echo "q_read = $&q_r0 $&q_r1 $&q_r2 $&q_r3  (expected 1 0 0 1 x VDDP)"
echo "read_errors = $&read_errors"
let tq_r0_ns = 1e9*tq_r0
let tq_r1_ns = 1e9*tq_r1
let tq_r3_ns = 1e9*tq_r3
echo "tq_r0_ns = $&tq_r0_ns  (read of 1 after reset)"
echo "tq_r1_ns = $&tq_r1_ns  (read of 0 after a 1)"
echo "tq_r3_ns = $&tq_r3_ns  (read of 1 after a 0, the written row)"
echo "tq_max_ns = $&tq_max_ns"
echo "qmax_r2_v = $&qmax_r2  (read of 0 after a 0: Q must stay below 10%)"
echo "hold_errors = $&hold_errors  (Q min while holding 1: $&q_hold1, Q max while holding 0: $&q_hold0)"

* Precharge: the low bitline at the next fall
meas tran blb_p0 find v(blb) at=50n
meas tran bl_p1  find v(bl)  at=90n
meas tran bl_p2  find v(bl)  at=130n
meas tran bl_p3  find v(bl)  at=170n
meas tran blb_p4 find v(blb) at=210n
meas tran blb_p5 find v(blb) at=250n
let bl_def_mv = 1000*(vddc - min(min(min(blb_p0, bl_p1), min(bl_p2, bl_p3)), min(blb_p4, blb_p5)))
echo "bl_def_mv = $&bl_def_mv  (VDDP minus the lowest restored bitline; budget 50)"
* Recovery to VDDP - 50 mV
meas tran trc_p0 trig v(preb) val=$&vh fall=1 td=41n  targ v(blb) val=$&v50 rise=1 td=42n
meas tran trc_p1 trig v(preb) val=$&vh fall=1 td=81n  targ v(bl)  val=$&v50 rise=1 td=82n
meas tran trc_p2 trig v(preb) val=$&vh fall=1 td=121n targ v(bl)  val=$&v50 rise=1 td=122n
meas tran trc_p4 trig v(preb) val=$&vh fall=1 td=201n targ v(blb) val=$&v50 rise=1 td=202n
let trc_max_ns = 1e9*max(max(trc_p0, trc_p1), max(trc_p2, trc_p4))
echo "trc_max_ns = $&trc_max_ns  (precharge restart to VDDP - 50 mV, 8 ns allowed)"
* VDDP current and charge at a precharge restart (for cavrix_psw)
let ivddp = -i(vvddp)
meas tran i_pre_pk max ivddp from=41.5n to=50n
meas tran q_pre integ ivddp from=41.5n to=50n
let i_pre_pk_ua = 1e6*i_pre_pk
let q_pre_fc = 1e15*q_pre
echo "i_pre_pk_ua = $&i_pre_pk_ua  (peak current from VDDP at a precharge restart after a read, one column)"
echo "q_pre_fc = $&q_pre_fc  (charge drawn from VDDP by that restart, one column)"

* Writes: success, and flip time from the wordline's 50% to q = qb
let dq2 = v(xc2.q) - v(xc2.qb)
let dq3 = v(xc3.q) - v(xc3.qb)
meas tran tf_w0 trig v(wl2) val=$&vh rise=1 td=100n targ dq2 val=0 fall=1 td=100n
meas tran tf_w1 trig v(wl3) val=$&vh rise=1 td=180n targ dq3 val=0 rise=1 td=180n
meas tran q2_w0 find dq2 at=125n
meas tran q3_w1 find dq3 at=205n
let write_errors = (q2_w0 gt -v90) + (q3_w1 lt v90)
echo "write_errors = $&write_errors  (q - qb after the write: $&q2_w0 $&q3_w1)"
let tf_w0_ns = 1e9*tf_w0
let tf_w1_ns = 1e9*tf_w1
echo "t_flip_w0_ns = $&tf_w0_ns  (wordline 50% to q = qb, write 0 over 1)"
echo "t_flip_w1_ns = $&tf_w1_ns  (write 1 over 0)"
* Driven bitline and held-bitline dip
meas tran bl_lo_w0  max v(bl)  from=112n to=120n
meas tran blb_lo_w1 max v(blb) from=192n to=200n
meas tran blb_hi_w0 min v(blb) from=110.5n to=120n
meas tran bl_hi_w1  min v(bl)  from=190.5n to=200n
let drv_lo_mv = 1000*max(bl_lo_w0, blb_lo_w1)
let hold_dip_mv = 1000*(vddc - min(blb_hi_w0, bl_hi_w1))
echo "drv_lo_mv = $&drv_lo_mv  (driven bitline, highest while the wordline is high)"
echo "hold_dip_mv = $&hold_dip_mv  (held bitline, largest dip during the write)"
* Budgets: the driven line below the cell's 3-sigma write trip (0.13 V at
* sf_cold), the held line within 65 mV of VDDP
let drive_errors = (drv_lo_mv gt 130) + (hold_dip_mv gt 65)
echo "drive_errors = $&drive_errors  (driven bitline above 130 mV, held bitline dip over 65 mV)"
* Held bitline before the wordline rises
meas tran edge_w0 min v(blb) from=110.3n to=112n
meas tran edge_w1 min v(bl)  from=190.3n to=192n
let edge_dip_mv = 1000*(vddc - min(edge_w0, edge_w1))
echo "edge_dip_mv = $&edge_dip_mv  (held bitline, largest dip before the wordline rises, for information)"

* Disturbance: high nodes of unaccessed cells
* From 5 ns, after the uic start settles, to 250 ns, before VDDP goes off
meas tran hi_c4  min v(xc4.q)   from=5n to=250n
meas tran hi_c5  min v(xc5.qb)  from=5n to=250n
meas tran hi_c6  min v(xc6.q)   from=5n to=250n
meas tran hi_c7  min v(xc7.qb)  from=5n to=250n
meas tran hi_c8  min v(xc8.qb)  from=5n to=250n
meas tran hi_c9  min v(xc9.q)   from=5n to=250n
meas tran hi_c10 min v(xc10.qb) from=5n to=250n
meas tran hi_c11 min v(xc11.q)  from=5n to=250n
meas tran hi_c12 min v(xc12.q)  from=5n to=250n
meas tran hi_c13 min v(xc13.q)  from=5n to=250n
meas tran hi_c14 min v(xc14.qb) from=5n to=250n
meas tran hi_c15 min v(xc15.qb) from=5n to=250n
let hi_u = min(min(min(hi_c4, hi_c5), min(hi_c6, hi_c7)), min(min(hi_c8, hi_c9), min(hi_c10, hi_c11)))
let hi_u = min(hi_u, min(min(hi_c12, hi_c13), min(hi_c14, hi_c15)))
* Rows 0 and 1 while rows 2 and 3 are accessed
meas tran hi_c0 min v(xc0.q)  from=100n to=250n
meas tran hi_c1 min v(xc1.qb) from=100n to=250n
let dip_mv = 1000*(vddc - min(hi_u, min(hi_c0, hi_c1)))
echo "dip_mv = $&dip_mv  (largest dip of a high node of an unaccessed cell on the column)"
* Read bump of the accessed cell
meas tran bump_r0 max v(xc0.qb) from=32n to=40.2n
meas tran bump_r1 max v(xc1.q)  from=72n to=80.2n
let bump_mv = 1000*max(bump_r0, bump_r1)
echo "read_bump_mv = $&bump_mv"

* Sense amplifier kickback at the SAE rise
meas tran kb_hi0 min v(bl)  from=40.3n to=41.9n
meas tran kb_lo0 max v(blb) from=40.3n to=41.9n
meas tran kb_hi1 min v(blb) from=80.3n to=81.9n
meas tran kb_lo1 max v(bl)  from=80.3n to=81.9n
let kick_mv = 1000*max(vddc - min(kb_hi0, kb_hi1), max(kb_lo0, kb_lo1))
echo "kick_mv = $&kick_mv  (largest bitline move at the SAE rise)"

* Reset and isolation
meas tran q_rst0 max v(q) from=0 to=3n
meas tran q_rst1 find v(q) at=254n
meas tran qi_rst find v(xsa.qi) at=255n
let iso_errors = (q_rst0 gt v10) + (q_rst1 gt v10) + (qi_rst gt v10)
echo "iso_errors = $&iso_errors  (Q max in the first reset $&q_rst0, Q and QI after PRST: $&q_rst1 $&qi_rst)"
meas tran i_aon avg i(vaon)  from=390n to=400n
meas tran i_prst avg i(vprst) from=390n to=400n
let i_iso_na = -1e9*i_aon
let i_prst_na = -1e9*i_prst
echo "i_iso_na = $&i_iso_na  (one isolation gate on VDD, VDDP off, PRST high; x16 in the macro)"
echo "i_prst_na = $&i_prst_na  (drawn from the PRST driver by one sense amplifier)"

let meas_missing = 0
foreach m q_r0 q_r1 q_r2 q_r3 tq_r0 tq_r1 tq_r3 qmax_r2 blb_p0 bl_p1
  let meas_missing = meas_missing + ($m eq -999)
end
foreach m bl_p2 bl_p3 blb_p4 blb_p5 trc_p0 trc_p1 trc_p2 trc_p4 tf_w0 tf_w1
  let meas_missing = meas_missing + ($m eq -999)
end
foreach m q2_w0 q3_w1 bl_lo_w0 blb_lo_w1 blb_hi_w0 bl_hi_w1 hi_c4 hi_c5 hi_c6 hi_c7
  let meas_missing = meas_missing + ($m eq -999)
end
foreach m hi_c8 hi_c9 hi_c10 hi_c11 hi_c12 hi_c13 hi_c14 hi_c15 hi_c0 hi_c1
  let meas_missing = meas_missing + ($m eq -999)
end
foreach m bump_r0 bump_r1 kb_hi0 kb_lo0 kb_hi1 kb_lo1 q_rst0 q_rst1 qi_rst i_aon
  let meas_missing = meas_missing + ($m eq -999)
end
foreach m i_prst q_hold1 q_hold0 i_pre_pk q_pre edge_w0 edge_w1
  let meas_missing = meas_missing + ($m eq -999)
end
echo "meas_missing = $&meas_missing"
let fails = meas_missing + read_errors + hold_errors + write_errors + drive_errors + iso_errors
let fails = fails + (bl_def_mv gt 50) + (tq_max_ns gt 3)
echo "column_tb_fails = $&fails"
quit
.endc
.end
