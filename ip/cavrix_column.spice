* cavrix_column: bitline precharge and equaliser, and the write driver of one column (both bitlines driven, R4).
* Ports: BL, BLB (inout, the column's bitline pair; BL carries the value of the cells' node Q),
*        PREB (input, low = precharge and equalise BL and BLB to VDDP), WEN (input, high = write),
*        D (input, write data: 1 pulls BLB to VSS and holds BL at VDDP, 0 pulls BL to VSS and holds BLB at VDDP),
*        VDDP (gated periphery rail), VSS. All inputs at VDDP levels.
* States: PREB low: both bitlines tied to VDDP and to each other. PREB high and WEN low: bitlines left to the
*         cells and the sense amplifier (the write driver is off, high impedance). PREB high and WEN high: write.
*         PREB is never low while WEN is high: the timing raises PREB at the fall, before WEN rises.
* Budget: bitlines back within 50 mV of VDDP 8 ns after precharge restarts at ss_cold; a write flips the
*         addressed cell at sf_cold with 3-sigma mismatch in mind; the held bitline keeps the other cells of
*         the column undisturbed (benches/blocks/column_tb.sp: bl_def_mv, write_errors, t_flip_w0_ns, dip_mv).
* Bitline load it is sized for: 16 pass-gate drains + about 10 fF wire + the sense amplifier's input gate,
* about 16 fF. 21 devices.
.subckt cavrix_column BL BLB PREB WEN D VDDP VSS
* Precharge and equaliser. 0.30/0.13 restores a bitline from VSS to VDDP - 50 mV in 0.55 ns at ss_cold
* (8 ns allowed), while keeping the peak recharge current of 16 columns at once (the VDDP droop) moderate.
XMPC_BL  BL  PREB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; 0.55 ns to VDDP-50mV at ss_cold: 8 ns allowed
XMPC_BLB BLB PREB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; mirror of MPC_BL
XMEQ     BL  PREB BLB  VDDP sg13_lv_pmos w=0.30u l=0.13u  ; shares charge first, leaves BL = BLB within mV
* Write driver. The pull-down sinks the addressed cell's pull-up current through its pass gate, so the driven
* bitline must sit well below the cell's write trip point at sf_cold (0.27 V; 0.13 V with five devices of the
* cell at 3 sigma against the write): 0.60/0.13 holds it at VSS with a peak of about 50 mV during the flip,
* and discharges the bitline in 0.26 ns at sf_cold, long before the wordline rises (fall + 2 ns).
XMWN_BL  BL  GN_BL  VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; BL to VSS (D = 0): 50 mV peak vs 0.13 V trip, sf_cold
XMWN_BLB BLB GN_BLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; mirror of MWN_BL (D = 1)
* The hold pull-up keeps the undriven bitline at VDDP against the addressed cell's read current (the low node
* pulling through its pass gate until the cell flips), so that line neither floats low (R4) nor lets the
* flip slow down; 0.60/0.13 about matches the cell's pull-down path: the dip stays under 65 mV (fs_hot).
XMWP_BL  BL  GP_BL  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; holds BL at VDDP (D = 1) against a cell's read current
XMWP_BLB BLB GP_BLB VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; mirror of MWP_BL (D = 0)
* Local logic: GP_BL = NAND(WEN, D), GN_BLB = WEN.D, GP_BLB = NAND(WEN, DB), GN_BL = WEN.DB. It drives gates
* of a few fF only, and has from WEN (fall + 0.3 ns) to the wordline (fall + 2 ns): minimum sizes, with the
* NMOS of the two-high NAND stack doubled and the PMOS of the inverters doubled for balanced edges.
XMP_DB   DB D VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; data inverter: DB = not D; 2x PMOS balances its edges
XMN_DB   DB D VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum NMOS
* NAND(WEN, D) -> GP_BL (low: hold BL high while writing a 1)
XMPA_W   GP_BL WEN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; minimum: drives one gate of 0.6 um
XMPA_D   GP_BL D   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; minimum
XMNA_W   GP_BL WEN NA   VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
XMNA_D   NA    D   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
XMPI_A   GN_BLB GP_BL VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; GN_BLB = WEN.D: turns on the BLB pull-down
XMNI_A   GN_BLB GP_BL VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum: off edge of the driver at the rise
* NAND(WEN, DB) -> GP_BLB (low: hold BLB high while writing a 0)
XMPB_W   GP_BLB WEN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; mirror of MPA_W
XMPB_D   GP_BLB DB  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; mirror of MPA_D
XMNB_W   GP_BLB WEN NB   VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of MNA_W
XMNB_D   NB     DB  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of MNA_D
XMPI_B   GN_BL GP_BLB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; GN_BL = WEN.DB: turns on the BL pull-down
XMNI_B   GN_BL GP_BLB VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; mirror of MNI_A
.ends cavrix_column
