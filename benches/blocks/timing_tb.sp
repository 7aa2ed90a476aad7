Cavrix timing block bench
*==========================================================================
* timing_tb.sp   capture, clock gates, phases and wordlines
*==========================================================================

.csparam vdd={vdd}
.option method=gear reltol=1e-4

*--------------------------------------------------------------------------
* Wordline load
*--------------------------------------------------------------------------
* The 32 pass-gate gates of one wordline
.subckt tb_wl_cells WL
XPG00  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG01  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG02  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG03  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG04  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG05  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG06  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG07  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG08  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG09  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG10  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG11  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG12  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG13  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG14  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG15  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG16  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG17  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG18  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG19  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG20  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG21  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG22  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG23  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG24  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG25  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG26  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG27  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG28  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG29  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG30  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
XPG31  0  WL  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
.ends tb_wl_cells

*--------------------------------------------------------------------------
* Supplies
*--------------------------------------------------------------------------
* VDDP ramps inside reset, as at a wake
VDDP VDDP 0 PWL(0 0 30n 0 60n {vdd})
VCK  VCK  0  {vdd}

* Clock: bench-side buffer on its own supply
VCKIN CKIN 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
XCKBUF  CLK  CKIN  VCK  0  sg13g2_buf_4

* Reset on VDD levels
VPRST  PRST  0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
VPRSTB PRSTB 0 PWL(0 0 100n 0 100.1n {vdd})

* Inputs, cycle by cycle as kind, row and edq in the control block
VRE RE 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 141n 0 141.1n {vdd} 201n {vdd} 201.1n 0 308n 0 308.1n
+ {vdd} 351n {vdd} 351.1n 0 381n 0 381.1n {vdd} 401n {vdd} 401.1n 0 511n 0 511.1n {vdd} 541n {vdd} 541.1n 0)
VWE WE 0 PWL(0n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 351n 0 351.1n {vdd} 381n {vdd} 381.1n 0 481n 0 481.1n
+ {vdd} 511n {vdd} 511.1n 0)
VA0 A0 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n
+ {vdd} 201n {vdd} 201.1n 0 221n 0 221.1n {vdd} 268n {vdd} 268.1n 0 281n 0 281.1n {vdd} 321n {vdd} 321.1n 0 351n
+ 0 351.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n 0 541n 0 541.1n {vdd})
VA1 A1 0 PWL(0n 0 101n 0 101.1n {vdd} 141n {vdd} 141.1n 0 181n 0 181.1n {vdd} 221n {vdd} 221.1n 0 241n 0 241.1n
+ {vdd} 268n {vdd} 268.1n 0 308n 0 308.1n {vdd} 321n {vdd} 321.1n 0 341n 0 341.1n {vdd} 351n {vdd} 351.1n 0 381n
+ 0 381.1n {vdd} 401n {vdd} 401.1n 0 491n 0 491.1n {vdd})
VA2 A2 0 PWL(0n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd} 221n {vdd} 221.1n 0 268n 0 268.1n
+ {vdd} 281n {vdd} 281.1n 0 321n 0 321.1n {vdd} 351n {vdd} 351.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n 0 541n
+ 0 541.1n {vdd})
VA3 A3 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 181n 0 181.1n
+ {vdd} 201n {vdd} 201.1n 0 221n 0 221.1n {vdd} 241n {vdd} 241.1n 0 268n 0 268.1n {vdd} 281n {vdd} 281.1n 0 321n
+ 0 321.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd} 401n {vdd} 401.1n 0 491n 0 491.1n {vdd} 541n {vdd}
+ 541.1n 0)
VD0 D0 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n
+ {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n {vdd} 268n {vdd} 268.1n 0 281n 0 281.1n {vdd} 321n {vdd} 321.1n 0 341n
+ 0 341.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 521n {vdd}
+ 521.1n 0 528n 0 528.1n {vdd} 541n {vdd} 541.1n 0)
VD1 D1 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n
+ {vdd} 201n {vdd} 201.1n 0 221n 0 221.1n {vdd} 268n {vdd} 268.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n
+ 0 401.1n {vdd} 491n {vdd} 491.1n 0 511n 0 511.1n {vdd} 521n {vdd} 521.1n 0 541n 0 541.1n {vdd})
VD2 D2 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 161n 0 161.1n
+ {vdd} 201n {vdd} 201.1n 0 221n 0 221.1n {vdd} 241n {vdd} 241.1n 0 268n 0 268.1n {vdd} 281n {vdd} 281.1n 0 321n
+ 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n 0 511n 0 511.1n {vdd} 521n {vdd}
+ 521.1n 0 528n 0 528.1n {vdd} 541n {vdd} 541.1n 0)
VD3 D3 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 161n 0 161.1n {vdd} 201n {vdd} 201.1n 0 268n 0 268.1n
+ {vdd} 308n {vdd} 308.1n 0 321n 0 321.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd} 381n {vdd} 381.1n 0 401n
+ 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 521n {vdd} 521.1n 0 541n 0 541.1n {vdd})
VD4 D4 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0 201n 0 201.1n
+ {vdd} 221n {vdd} 221.1n 0 268n 0 268.1n {vdd} 321n {vdd} 321.1n 0 341n 0 341.1n {vdd} 381n {vdd} 381.1n 0 401n
+ 0 401.1n {vdd} 491n {vdd} 491.1n 0 521n 0 521.1n {vdd} 541n {vdd} 541.1n 0)
VD5 D5 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0 201n 0 201.1n
+ {vdd} 241n {vdd} 241.1n 0 268n 0 268.1n {vdd} 281n {vdd} 281.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n
+ 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 511n {vdd} 511.1n 0 521n 0 521.1n {vdd} 528n {vdd}
+ 528.1n 0 541n 0 541.1n {vdd})
VD6 D6 0 PWL(0n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd} 181n {vdd} 181.1n 0 201n 0 201.1n
+ {vdd} 268n {vdd} 268.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n
+ 0 491.1n {vdd} 511n {vdd} 511.1n 0 521n 0 521.1n {vdd} 541n {vdd} 541.1n 0)
VD7 D7 0 PWL(0n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd} 181n {vdd} 181.1n 0 201n 0 201.1n
+ {vdd} 221n {vdd} 221.1n 0 241n 0 241.1n {vdd} 268n {vdd} 268.1n 0 281n 0 281.1n {vdd} 308n {vdd} 308.1n 0 321n
+ 0 321.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd}
+ 491.1n 0 521n 0 521.1n {vdd} 528n {vdd} 528.1n 0 541n 0 541.1n {vdd})
VD8 D8 0 PWL(0n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n
+ {vdd} 268n {vdd} 268.1n 0 281n 0 281.1n {vdd} 321n {vdd} 321.1n 0 341n 0 341.1n {vdd} 381n {vdd} 381.1n 0 401n
+ 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 521n {vdd} 521.1n 0 528n 0 528.1n {vdd} 541n {vdd}
+ 541.1n 0)
VD9 D9 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n
+ {vdd} 201n {vdd} 201.1n 0 221n 0 221.1n {vdd} 241n {vdd} 241.1n 0 268n 0 268.1n {vdd} 281n {vdd} 281.1n 0 321n
+ 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 521n {vdd}
+ 521.1n 0 541n 0 541.1n {vdd})
VD10 D10 0 PWL(0n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd} 201n {vdd} 201.1n 0 221n 0
+ 221.1n {vdd} 268n {vdd} 268.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n
+ 0 511n 0 511.1n {vdd} 521n {vdd} 521.1n 0 528n 0 528.1n {vdd} 541n {vdd} 541.1n 0)
VD11 D11 0 PWL(0n 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd} 201n {vdd} 201.1n 0 268n 0
+ 268.1n {vdd} 308n {vdd} 308.1n 0 321n 0 321.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd} 381n {vdd} 381.1n
+ 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n 0 511n 0 511.1n {vdd} 521n {vdd} 521.1n 0 541n 0 541.1n {vdd})
VD12 D12 0 PWL(0n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n
+ {vdd} 161n {vdd} 161.1n 0 201n 0 201.1n {vdd} 221n {vdd} 221.1n 0 268n 0 268.1n {vdd} 321n {vdd} 321.1n 0 341n
+ 0 341.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n 0 521n 0 521.1n {vdd} 541n {vdd}
+ 541.1n 0)
VD13 D13 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n {vdd} 161n {vdd} 161.1n 0 201n 0
+ 201.1n {vdd} 268n {vdd} 268.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 491n {vdd} 491.1n
+ 0 521n 0 521.1n {vdd} 528n {vdd} 528.1n 0 541n 0 541.1n {vdd})
VD14 D14 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 161n 0 161.1n {vdd} 181n {vdd} 181.1n 0 201n 0
+ 201.1n {vdd} 241n {vdd} 241.1n 0 268n 0 268.1n {vdd} 281n {vdd} 281.1n 0 321n 0 321.1n {vdd} 381n {vdd} 381.1n
+ 0 401n 0 401.1n {vdd} 481n {vdd} 481.1n 0 491n 0 491.1n {vdd} 511n {vdd} 511.1n 0 521n 0 521.1n {vdd} 541n
+ {vdd} 541.1n 0)
VD15 D15 0 PWL(0n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 161n 0 161.1n {vdd} 181n {vdd} 181.1n 0 201n 0
+ 201.1n {vdd} 221n {vdd} 221.1n 0 241n 0 241.1n {vdd} 268n {vdd} 268.1n 0 281n 0 281.1n {vdd} 308n {vdd} 308.1n
+ 0 321n 0 321.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd} 381n {vdd} 381.1n 0 401n 0 401.1n {vdd} 481n
+ {vdd} 481.1n 0 491n 0 491.1n {vdd} 511n {vdd} 511.1n 0 521n 0 521.1n {vdd} 528n {vdd} 528.1n 0 541n 0 541.1n
+ {vdd})


*--------------------------------------------------------------------------
* Device under test
*--------------------------------------------------------------------------
XT CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRSTB
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN PREB WEN SAE VDDP 0 cavrix_timing
XD AQ0 AQ1 AQ2 AQ3 WLEN VCK PRST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP 0 cavrix_decoder

*--------------------------------------------------------------------------
* Loads
*--------------------------------------------------------------------------
* Estimates for SAE (16 sense amplifiers), PREB (16 columns), WEN and DQ
XL0   WL0   tb_wl_cells
XL15  WL15  tb_wl_cells
CWL0   WL0   0  10f
CWL1   WL1   0  10f
CWL2   WL2   0  10f
CWL3   WL3   0  10f
CWL4   WL4   0  10f
CWL5   WL5   0  10f
CWL6   WL6   0  10f
CWL7   WL7   0  10f
CWL8   WL8   0  10f
CWL9   WL9   0  10f
CWL10  WL10  0  10f
CWL11  WL11  0  10f
CWL12  WL12  0  10f
CWL13  WL13  0  10f
CWL14  WL14  0  10f
CWL15  WL15  0  10f
CSAE   SAE   0  40f
CPREB  PREB  0  60f
CWEN   WEN   0  30f
CDQ0   DQ0   0  3f
CDQ1   DQ1   0  3f
CDQ2   DQ2   0  3f
CDQ3   DQ3   0  3f
CDQ4   DQ4   0  3f
CDQ5   DQ5   0  3f
CDQ6   DQ6   0  3f
CDQ7   DQ7   0  3f
CDQ8   DQ8   0  3f
CDQ9   DQ9   0  3f
CDQ10  DQ10  0  3f
CDQ11  DQ11  0  3f
CDQ12  DQ12  0  3f
CDQ13  DQ13  0  3f
CDQ14  DQ14  0  3f
CDQ15  DQ15  0  3f

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.save v(clk) v(wlen) v(sae) v(preb) v(wen) v(aq0) v(aq1) v(aq2) v(aq3)
.save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12)
.save v(dq13) v(dq14) v(dq15)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
.save v(wl13) v(wl14) v(wl15)
.save v(xd.pl0) v(xd.pl1) v(xd.pl2) v(xd.pl3) v(xd.ph0) v(xd.ph1) v(xd.ph2) v(xd.ph3)
.save v(xt.req) v(xt.weq) v(xt.gckrw) v(xt.gcka) v(xt.gckdb) i(vddp)

*--------------------------------------------------------------------------
* Simulation and measures
*--------------------------------------------------------------------------
.control
tran 20p 630n 0 100p uic
let vh = 0.5*vdd
let vlo = 0.1*vdd
let vhi = 0.9*vdd
let tstop = 630e-9
let ncyc = 31
* Per cycle, what the fall captures: kind 0 idle, 1 read, 2 write; the row;
* the data held, bit i = DQi
compose kind values 0 0 0 0 0 0 0 1 1 1 0 0 2 2 0 1 1 1 2 1 0 0 0 0 2 2 1 0 0 0 0
compose row  values 0 0 0 0 0 0 0 0 5 15 15 15 3 12 12 3 12 6 9 10 10 10 10 10 5 10 10 10 10 10 10
compose edq  values 0 0 0 0 0 0 0 0 0 0 0 0 42435 23100 23100 23100 23100 23100 65535 65535 65535 65535 65535 65535
+ 15510 50025 50025 50025 50025 50025 50025
let nmeas_fail = 0
* Edge detectors on the clock pins: RE/WE pair, address (flip-flops), data (latch gate GCKDB, low = open)
let nt = length(time)
let tmid = time[1,nt-1]
let erw = abs((v(xt.gckrw)[1,nt-1] gt vh) - (v(xt.gckrw)[0,nt-2] gt vh))
let ea  = abs((v(xt.gcka)[1,nt-1] gt vh) - (v(xt.gcka)[0,nt-2] gt vh))
let ed  = abs((v(xt.gckdb)[1,nt-1] gt vh) - (v(xt.gckdb)[0,nt-2] gt vh))
* DQ crossings of 50%, all 16 bits; WEN above 10%
let dq_edges = 0*tmid
let i = 0
while i < 16
  let dq_edges = dq_edges + abs((v(dq$&i)[1,nt-1] gt vh) - (v(dq$&i)[0,nt-2] gt vh))
  let i = i + 1
end
let wen_high = v(wen)[1,nt-1] gt vlo
* Figures, worst over the accesses
let wl_rise_ns = 0
let wl_rise50_ns = 0
let wl_fall_ns = 0
let wl_fall10_ns = 0
let wlen_fall_ns = 0
let sae_rise_min_ns = 1e3
let sae_rise_max_ns = 0
let sae_after_wl_ns = 1e3
let sae_width_ns = 1e3
let preb_rise_ns = 0
let preb_to_wl_ns = 1e3
let preb_after_sae_ns = 1e3
let precharge_ns = 1e3
let decode_margin_ns = 1e3
let clk_to_gck_ns = 0
let wen_rise_ns = 0
let glitch_max_mv = 0
let glitch_row = -1
let glitch_cycle = -1
let wl_miss = 0
let capture_errors = 0
let sae_errors = 0
let wen_errors = 0
let preb_errors = 0
let idle_clock_edges = 0
let after_clock_edges_ad = 0
let after_clock_edges_rw = 0
let read_clock_edges_d = 0
let dq_gate_width_ns = 1e3
let dq_gate_close_ns = 0
let dq_settle_ns = 0
let dq_to_wen_ns = 1e3
let dq_close_margin_ns = 1e3
let dq_errors = 0
let dq_gate_errors = 0
let n_idle = 0
let n_quiet = 0
let e_quiet_sum = 0
let n_after = 0
let n_read = 0
let n_write = 0
let e_idle_sum = 0
let e_idle_max = 0
let e_after_max = 0
let e_read_sum = 0
let e_read_max = 0
let e_write_sum = 0
let e_write_max = 0
echo "cycle kind row: wl_rise50 wl_rise90 wl_fall50 wl_fall10 sae_rise sae_width preb_rise preb_fall (ns)"
let c = 0
while c < ncyc
  let k = kind[c]
  let r = row[c]
  let kprev = 0
  if c > 0
    let kprev = kind[c-1]
  end
  let knext = 0
  if c < ncyc - 1
    let knext = kind[c+1]
  end
  * capture check, 5 ns after the fall
  let ts = 20e-9*c + 15e-9
  let aqv = 0
  let i = 0
  while i < 4
    let x = -1
    meas tran x find v(aq$&i) at=$&ts
    let aqv = aqv + (x gt vh)*(2^i)
    let i = i + 1
  end
  let dqv = 0
  let i = 0
  while i < 16
    let x = -1
    meas tran x find v(dq$&i) at=$&ts
    let dqv = dqv + (x gt vh)*(2^i)
    let i = i + 1
  end
  meas tran xre find v(xt.req) at=$&ts
  meas tran xwe find v(xt.weq) at=$&ts
  if (aqv <> r) | (dqv <> edq[c]) | ((xre gt vh) <> (k = 1)) | ((xwe gt vh) <> (k = 2))
    let capture_errors = capture_errors + 1
    echo "capture error in cycle $&c: aq $&aqv dq $&dqv"
  end
  * glitch: every wordline but the addressed one stays low from 5 ns after this rise to 5 ns after the next
  let wa = 20e-9*c + 5e-9
  let wb = wa + 20e-9
  if wb > tstop
    let wb = tstop
  end
  let i = 0
  while i < 16
    if (k = 0) | (i <> r)
      let x = -1
      meas tran x max v(wl$&i) from=$&wa to=$&wb
      if x*1e3 > glitch_max_mv
        let glitch_max_mv = x*1e3
        let glitch_row = i
        let glitch_cycle = c
      end
    end
    let i = i + 1
  end
  * clock-pin edges in the same window
  let w = (tmid ge wa) and (tmid lt wb)
  let nrw = mean(erw*w)*length(w)
  let na  = mean(ea*w)*length(w)
  let nd  = mean(ed*w)*length(w)
  if (k = 0) & (kprev = 0) & (c > 4)
    if na + nd + nrw > 0
      echo "clock edges in idle cycle $&c: rw $&nrw a $&na d $&nd"
    end
    if na + nd > idle_clock_edges
      let idle_clock_edges = na + nd
    end
    if nrw > idle_clock_edges
      let idle_clock_edges = nrw
    end
  end
  if (k = 0) & (kprev > 0)
    if na + nd > after_clock_edges_ad
      let after_clock_edges_ad = na + nd
    end
    if nrw > after_clock_edges_rw
      let after_clock_edges_rw = nrw
    end
  end
  if k = 1
    if nd > read_clock_edges_d
      let read_clock_edges_d = nd
    end
  end
  * SAE in this cycle's high phase only after a read captured in the cycle before
  let ha = 20e-9*c + 0.5e-9
  let hb = 20e-9*c + 9.5e-9
  meas tran x max v(sae) from=$&ha to=$&hb
  if kprev = 1
    if x < vhi
      let sae_errors = sae_errors + 1
      echo "SAE missing in cycle $&c"
    end
  else
    if x > vlo
      let sae_errors = sae_errors + 1
      echo "SAE spurious in cycle $&c"
    end
  end
  * WEN in this cycle's low phase only on a write
  let la = 20e-9*c + 10e-9
  let lb = 20e-9*c + 20e-9
  meas tran x max v(wen) from=$&la to=$&lb
  if k = 2
    if x < vhi
      let wen_errors = wen_errors + 1
      echo "WEN missing in cycle $&c"
    end
  else
    if x > vlo
      let wen_errors = wen_errors + 1
      echo "WEN spurious in cycle $&c"
    end
  end
  * PREB: precharging from 5 ns after every rise to the fall; high from 2 ns after an access's fall to
  * the rise (its rise against the wordline is the figure preb_to_wl_ns), low through an idle low phase.
  * Not checked before cycle 3: VDDP is still ramping (cells undefined below about 0.7 V; the wordlines
  * are held by the clamps there, which the glitch figure checks)
  let pa = 20e-9*c + 5e-9
  let pb = 20e-9*c + 9.5e-9
  meas tran x max v(preb) from=$&pa to=$&pb
  if (x > vlo) & (c > 2)
    let preb_errors = preb_errors + 1
    echo "PREB not precharging late in the high phase of cycle $&c"
  end
  let pa = 20e-9*c + 12e-9
  let pb = 20e-9*c + 20e-9
  if k > 0
    meas tran x min v(preb) from=$&pa to=$&pb
    if x < vhi
      let preb_errors = preb_errors + 1
      echo "PREB low in the access low phase of cycle $&c"
    end
  else
    let pa = 20e-9*c + 10e-9
    meas tran x max v(preb) from=$&pa to=$&pb
    if (x > vlo) & (c > 2)
      let preb_errors = preb_errors + 1
      echo "PREB high in the idle low phase of cycle $&c"
    end
  end
  * energy from VDDP, 1 ns before this fall to 1 ns before the next
  if c > 4
    let ea0 = 20e-9*c + 9e-9
    let eb0 = ea0 + 20e-9
    if eb0 > tstop
      let eb0 = tstop
    end
    meas tran q integ i(vddp) from=$&ea0 to=$&eb0
    let efj = -q*vdd*1e15
    if (k = 0) & (kprev = 0) & (knext = 0) & (c > 20)
      let n_quiet = n_quiet + 1
      let e_quiet_sum = e_quiet_sum + efj
    end
    if (k = 0) & (kprev = 0) & (knext = 0)
      let n_idle = n_idle + 1
      let e_idle_sum = e_idle_sum + efj
      if efj > e_idle_max
        let e_idle_max = efj
      end
    end
    if (k = 0) & (kprev > 0)
      let n_after = n_after + 1
      if efj > e_after_max
        let e_after_max = efj
      end
    end
    if k = 1
      let n_read = n_read + 1
      let e_read_sum = e_read_sum + efj
      if efj > e_read_max
        let e_read_max = efj
      end
    end
    if k = 2
      let n_write = n_write + 1
      let e_write_sum = e_write_sum + efj
      if efj > e_write_max
        let e_write_max = efj
      end
    end
  end
  * data latch path: the gate GCKDB (low = open) pulses once, to full swing, in a write's window and stays
  * above 90% in every other window; DQ crosses 50% only between a write's fall and the bench's hold edge
  * (1 ns after the nominal fall, where the inputs may change), never while WEN is above 10%. Figures:
  *   dq_gate_width_ns     GCKDB low, 50% to 50% (min over writes)
  *   dq_gate_close_ns     GCKDB rising 50% after the fall (max; also in clk_to_gck_ns)
  *   dq_settle_ns         last DQ crossing after the fall (max)
  *   dq_to_wen_ns         WEN at 10% minus the last DQ crossing (min, > 0)
  *   dq_close_margin_ns   GCKDB rising 50% minus the last DQ crossing (min, > 0: settled while open)
  *   dq_errors, dq_gate_errors   0 expected
  let t_fall = -1
  meas tran t_fall when v(clk)=$&vh fall=1 from=$&wa
  let t_hold_edge = 20e-9*c + 11e-9
  if c > 4
    let n_dq_wen_high = mean(dq_edges*w*wen_high)*length(w)
    meas tran x min v(xt.gckdb) from=$&wa to=$&wb
    if k = 2
      let n_dq_outside = mean(dq_edges*w*((tmid lt t_fall) or (tmid gt t_hold_edge)))*length(w)
      if (nd < 1.5) | (nd > 2.5) | (x > vlo)
        let dq_gate_errors = dq_gate_errors + 1
        echo "data latch gate not one full pulse in cycle $&c: edges $&nd peak $&x"
      end
    else
      let n_dq_outside = mean(dq_edges*w)*length(w)
      if x < vhi
        let dq_gate_errors = dq_gate_errors + 1
        echo "data latch gate below 90% in cycle $&c: $&x"
      end
    end
    if n_dq_outside + n_dq_wen_high > 0
      let dq_errors = dq_errors + n_dq_outside + n_dq_wen_high
      echo "DQ changes in cycle $&c: $&n_dq_outside outside the capture, $&n_dq_wen_high while WEN is high"
    end
  end
  if k = 2
    let t_gate_open = -1
    let t_gate_close = -1
    let t_wen10 = -1
    meas tran t_gate_open when v(xt.gckdb)=$&vh fall=1 from=$&t_fall
    meas tran t_gate_close when v(xt.gckdb)=$&vh rise=1 from=$&t_gate_open
    meas tran t_wen10 when v(wen)=$&vlo rise=1 from=$&t_fall
    if (t_fall < 0) | (t_gate_open < 0) | (t_gate_close < 0) | (t_wen10 < 0)
      let nmeas_fail = nmeas_fail + 1
    end
    let x = (t_gate_close - t_gate_open)*1e9
    if x < dq_gate_width_ns
      let dq_gate_width_ns = x
    end
    let x = (t_gate_close - t_fall)*1e9
    if x > dq_gate_close_ns
      let dq_gate_close_ns = x
    end
    let capture_window = (tmid ge t_fall) and (tmid le t_hold_edge)
    let t_dq_last = vecmax(tmid*(dq_edges gt 0)*capture_window)
    if t_dq_last > 0
      let x = (t_dq_last - t_fall)*1e9
      if x > dq_settle_ns
        let dq_settle_ns = x
      end
      let x = (t_wen10 - t_dq_last)*1e9
      if x < dq_to_wen_ns
        let dq_to_wen_ns = x
      end
      let x = (t_gate_close - t_dq_last)*1e9
      if x < dq_close_margin_ns
        let dq_close_margin_ns = x
      end
    else
      let dq_errors = dq_errors + 1
      echo "DQ unchanged by the write in cycle $&c"
    end
  end
  * timing of an access
  if k > 0
    let t0 = 20e-9*c + 5e-9
    let t1 = 20e-9*c + 15e-9
    let t2 = 20e-9*c + 25e-9
    let tcf = -1
    let tcr = -1
    let tcf2 = -1
    meas tran tcf when v(clk)=$&vh fall=1 from=$&t0
    meas tran tcr when v(clk)=$&vh rise=1 from=$&t1
    meas tran tcf2 when v(clk)=$&vh fall=1 from=$&t2
    let twr5 = -1
    let twr9 = -1
    let twf5 = -1
    let twf1 = -1
    let tpr = -1
    let tpf = -1
    let tlf = -1
    let tgk = -1
    meas tran twr5 when v(wl$&r)=$&vh rise=1 from=$&tcf
    meas tran twr9 when v(wl$&r)=$&vhi rise=1 from=$&tcf
    meas tran twf5 when v(wl$&r)=$&vh fall=1 from=$&tcr
    meas tran twf1 when v(wl$&r)=$&vlo fall=1 from=$&tcr
    meas tran tpr when v(preb)=$&vh rise=1 from=$&tcf
    meas tran tpf when v(preb)=$&vh fall=1 from=$&tcr
    meas tran tlf when v(wlen)=$&vh fall=1 from=$&tcr
    meas tran tgk when v(xt.gcka)=$&vh rise=1 from=$&tcf
    if (tcf < 0) | (tcr < 0) | (tcf2 < 0) | (twr5 < 0) | (twf5 < 0) | (tpr < 0) | (tpf < 0) | (tlf < 0) | (tgk < 0)
      let nmeas_fail = nmeas_fail + 1
    end
    if (twr9 < 0) | (twf1 < 0)
      let wl_miss = wl_miss + 1
      echo "wordline $&r missed in cycle $&c"
    end
    let x = (twr9 - tcf)*1e9
    if x > wl_rise_ns
      let wl_rise_ns = x
    end
    let x = (twr5 - tcf)*1e9
    if x > wl_rise50_ns
      let wl_rise50_ns = x
    end
    let x = (twf5 - tcr)*1e9
    if x > wl_fall_ns
      let wl_fall_ns = x
    end
    let x = (twf1 - tcr)*1e9
    if x > wl_fall10_ns
      let wl_fall10_ns = x
    end
    let x = (tlf - tcr)*1e9
    if x > wlen_fall_ns
      let wlen_fall_ns = x
    end
    let x = (tpr - tcf)*1e9
    if x > preb_rise_ns
      let preb_rise_ns = x
    end
    let x = (twr5 - tpr)*1e9
    if x < preb_to_wl_ns
      let preb_to_wl_ns = x
    end
    let x = (tcf2 - tpf)*1e9
    if x < precharge_ns
      let precharge_ns = x
    end
    * decode margin: WLEN leaves 10% after the last falling predecode line has crossed 50% (a line that
    * falls late would open the old row; one that rises late only delays the new row, seen in wl_rise_ns)
    let tpd = 0
    let t3 = tcf + 5e-9
    foreach pd pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3
      * only lines that fall: a measure that finds no crossing prints an error, which fails the run
      let y = -1
      let pd_line = v(xd.$pd)
      let pd_fall = (pd_line[0,nt-2] gt vh) and (pd_line[1,nt-1] le vh)
      let n_falls = mean(pd_fall and (tmid ge tcf) and (tmid le t3))*(nt-1)
      if n_falls > 0
        meas tran y when v(xd.$pd)=$&vh fall=LAST from=$&tcf to=$&t3
      end
      if y > tpd
        let tpd = y
      end
    end
    let tlr = -1
    meas tran tlr when v(wlen)=$&vlo rise=1 from=$&tcf
    if (tpd > 0) & (tlr > 0)
      let x = (tlr - tpd)*1e9
      if x < decode_margin_ns
        let decode_margin_ns = x
      end
    end
    let x = (tgk - tcf)*1e9
    if x > clk_to_gck_ns
      let clk_to_gck_ns = x
    end
    if k = 2
      let tgd = -1
      let t_gate_closed = -1
      meas tran tgd when v(xt.gckdb)=$&vh fall=1 from=$&tcf
      meas tran t_gate_closed when v(xt.gckdb)=$&vh rise=1 from=$&tgd
      if (tgd < 0) | (t_gate_closed < 0)
        let nmeas_fail = nmeas_fail + 1
      end
      let x = (tgd - tcf)*1e9
      if x > clk_to_gck_ns
        let clk_to_gck_ns = x
      end
      let x = (t_gate_closed - tcf)*1e9
      if x > clk_to_gck_ns
        let clk_to_gck_ns = x
      end
    end
    let tsr5 = -1
    let tsf5 = -1
    if k = 1
      let tsr1 = -1
      meas tran tsr5 when v(sae)=$&vh rise=1 from=$&tcr
      meas tran tsr1 when v(sae)=$&vlo rise=1 from=$&tcr
      meas tran tsf5 when v(sae)=$&vh fall=1 from=$&tsr5
      if (tsr5 < 0) | (tsr1 < 0) | (tsf5 < 0)
        let nmeas_fail = nmeas_fail + 1
      end
      let x = (tsr5 - tcr)*1e9
      if x < sae_rise_min_ns
        let sae_rise_min_ns = x
      end
      if x > sae_rise_max_ns
        let sae_rise_max_ns = x
      end
      let x = (tsr1 - twf1)*1e9
      if x < sae_after_wl_ns
        let sae_after_wl_ns = x
      end
      let x = (tsf5 - tsr5)*1e9
      if x < sae_width_ns
        let sae_width_ns = x
      end
      let x = (tpf - tsr5)*1e9
      if x < preb_after_sae_ns
        let preb_after_sae_ns = x
      end
    end
    if k = 2
      let twe = -1
      meas tran twe when v(wen)=$&vh rise=1 from=$&tcf
      if twe < 0
        let nmeas_fail = nmeas_fail + 1
      end
      let x = (twe - tcf)*1e9
      if x > wen_rise_ns
        let wen_rise_ns = x
      end
    end
    let p1 = (twr5 - tcf)*1e9
    let p2 = (twr9 - tcf)*1e9
    let p3 = (twf5 - tcr)*1e9
    let p4 = (twf1 - tcr)*1e9
    let p5 = (tsr5 - tcr)*1e9
    let p6 = (tsf5 - tsr5)*1e9
    let p7 = (tpr - tcf)*1e9
    let p8 = (tpf - tcr)*1e9
    echo "cycle $&c kind $&k row $&r: $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&p8"
  end
  let c = c + 1
end
let e_idle_fj = e_idle_sum/n_idle
let e_idle_quiet_fj = e_quiet_sum/n_quiet
let e_read_fj = e_read_sum/n_read
let e_write_fj = e_write_sum/n_write
let hold_margin_ns = 1 - clk_to_gck_ns
echo "--- figures"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_rise50_ns = $&wl_rise50_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_fall10_ns = $&wl_fall10_ns"
echo "wlen_fall_ns = $&wlen_fall_ns"
echo "sae_rise_min_ns = $&sae_rise_min_ns"
echo "sae_rise_max_ns = $&sae_rise_max_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "sae_width_ns = $&sae_width_ns"
echo "preb_rise_ns = $&preb_rise_ns"
echo "preb_to_wl_ns = $&preb_to_wl_ns"
echo "preb_after_sae_ns = $&preb_after_sae_ns"
echo "precharge_ns = $&precharge_ns"
echo "decode_margin_ns = $&decode_margin_ns"
echo "wen_rise_ns = $&wen_rise_ns"
echo "clk_to_gck_ns = $&clk_to_gck_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "glitch_max_mv = $&glitch_max_mv"
echo "glitch_where = row $&glitch_row cycle $&glitch_cycle"
echo "idle_clock_edges = $&idle_clock_edges"
echo "after_clock_edges_ad = $&after_clock_edges_ad"
echo "after_clock_edges_rw = $&after_clock_edges_rw"
echo "read_clock_edges_d = $&read_clock_edges_d"
echo "dq_gate_width_ns = $&dq_gate_width_ns"
echo "dq_gate_close_ns = $&dq_gate_close_ns"
echo "dq_settle_ns = $&dq_settle_ns"
echo "dq_to_wen_ns = $&dq_to_wen_ns"
echo "dq_close_margin_ns = $&dq_close_margin_ns"
echo "e_idle_fj = $&e_idle_fj"
echo "e_idle_quiet_fj = $&e_idle_quiet_fj"
echo "e_idle_max_fj = $&e_idle_max"
echo "e_after_max_fj = $&e_after_max"
echo "e_read_fj = $&e_read_fj"
echo "e_read_max_fj = $&e_read_max"
echo "e_write_fj = $&e_write_fj"
echo "e_write_max_fj = $&e_write_max"
echo "capture_errors = $&capture_errors"
echo "wl_miss = $&wl_miss"
echo "sae_errors = $&sae_errors"
echo "wen_errors = $&wen_errors"
echo "preb_errors = $&preb_errors"
echo "meas_failures = $&nmeas_fail"
echo "dq_errors = $&dq_errors"
echo "dq_gate_errors = $&dq_gate_errors"
.endc
.end
