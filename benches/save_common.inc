*==========================================================================
* save_common.inc   nodes every bench measures
*==========================================================================
* Supplies, control pins and bias
.save v(vdd) v(clk) v(sleep) i(vsup) i(vmib)
.save v(xdut.vvdd) v(xdut.vddp) v(xdut.hg) v(xdut.nbias) v(xdut.prst) v(xdut.xbld.sbg)
* Block shares (cavrix_straps monitors)
.save i(v.xdut.xstraps.vm_hdr) i(v.xdut.xstraps.vm_bld) i(v.xdut.xstraps.vm_tlt) i(v.xdut.xstraps.vm_psw) i(v.xdut.xstraps.vm_sa)
.save i(v.xdut.xstraps.vmp_tim) i(v.xdut.xstraps.vmp_dec) i(v.xdut.xstraps.vmp_col) i(v.xdut.xstraps.vmp_sa)
* Outputs
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
