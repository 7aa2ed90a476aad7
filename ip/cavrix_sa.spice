* cavrix_sa: the sense amplifier of one column: StrongARM latch on BL/BLB, NAND SR latch, Q isolation on VDD.
* Ports: BL, BLB (input, the column's bitline pair, full swing at sense time), SAE (input, VDDP levels, high =
*        sense, low = reset: StrongARM outputs precharged to VDDP), PRST (input, VDD levels, always-on periphery
*        reset: high in SLEEP and during the wake reset), Q (output, VDD levels: 1 when BL stayed high, i.e. the
*        cell's node Q holds 1; held until the next read evaluates; 0 while PRST is high),
*        VDDP (gated periphery rail: StrongARM and latch), VDD (always on: the isolation gate only), VSS.
* Phases: SAE low: StrongARM reset, OB = O = VDDP, the SR latch holds. SAE rises (rise + 0.3 to 0.5 ns, the
*         wordline already low, one bitline at VSS and the other at VDDP): the side whose input is high pulls
*         its output low (OB when BL is high, O when BLB is high) and sets or resets the latch. PRST high:
*         latch reset (QI = 0) and Q forced to 0 by the isolation gate, whatever VDDP does.
* Budget: Q valid (within 10% of its final level) <= 3 ns after the CLK rise at ss_cold; never fires wrongly;
*         no disturbance of the bitlines (benches/blocks/column_tb.sp: tq_max_ns, read_errors, kick_mv).
*         The isolation gate is on VDD and leaks in power-down (16 in the macro): minimum size, with the one
*         PMOS that sees the full VDD when off made longer (L = 0.18 um): 0.48 nA a gate at ff_hot.
* 25 devices (21 on VDDP, 4 on VDD).
.subckt cavrix_sa BL BLB SAE PRST Q VDDP VDD VSS
* StrongARM latch. The bitline swing is full (one input at VSS), so offset does not matter; the input pair is
* about 1/0.2 um as planned, for a low offset anyway. Its channel charge kicks the floating high bitline down by
* up to 0.16 V (ff_hot) when SAE rises: harmless, every wordline is low then and the other input is at VSS.
XMTAIL  TAIL SAE VSS  VSS sg13_lv_nmos w=1.00u l=0.13u  ; tail: OB or O falls 0.11 ns after SAE at ss_cold
XMIN_L  DL   BL  TAIL VSS sg13_lv_nmos w=1.00u l=0.20u  ; input pair about 1/0.2 um (plan); BL high pulls OB
XMIN_R  DR   BLB TAIL VSS sg13_lv_nmos w=1.00u l=0.20u  ; mirror of MIN_L; BLB high pulls O
XMNX_L  OB   O   DL   VSS sg13_lv_nmos w=0.50u l=0.13u  ; cross-coupled NMOS: half the input pair, regenerates fast
XMNX_R  O    OB  DR   VSS sg13_lv_nmos w=0.50u l=0.13u  ; mirror of MNX_L
XMPX_L  OB   O   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; cross-coupled PMOS: holds the winning high output
XMPX_R  O    OB  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; mirror of MPX_L
* Reset: outputs and inner nodes to VDDP while SAE is low (so no side starts with a head start).
XMPR_OB OB   SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; restores OB in the 9.5 ns of reset; matches MPX
XMPR_O  O    SAE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; mirror of MPR_OB
XMPR_DL DL   SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; inner node: minimum, only clears the last evaluation
XMPR_DR DR   SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; mirror of MPR_DL
* SR latch: QI = not(OB.QIB + PRST) (a NAND with the reset leg), QIB = NAND(O, QI). Both StrongARM outputs high
* (reset) hold it; OB low sets QI = 1, O low sets QI = 0. It drives only the other gate and the isolation gate.
XMPS_R  PS   PRST VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; series reset PMOS, 2x so QI still rises in < 0.2 ns
XMPS_OB QI   OB   PS   VDDP sg13_lv_pmos w=0.30u l=0.13u  ; 2x: two-high pull-up path with MPS_R
XMPS_QB QI   QIB  PS   VDDP sg13_lv_pmos w=0.30u l=0.13u  ; 2x: two-high pull-up path with MPS_R
XMNS_OB QI   OB   NS   VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
XMNS_QB NS   QIB  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
XMNS_R  QI   PRST VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; reset leg: minimum, PRST is slow (wake reset)
XMPN_O  QIB  O    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; NAND2 pull-up, as strong as the QI side
XMPN_QI QIB  QI   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; NAND2 pull-up
XMNN_O  QIB  O    NN   VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
XMNN_QI NN   QI   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; 2x for the two-high stack
* Isolation: Q = NOR(QIB, PRST) on VDD. With PRST high Q is 0 whatever QIB does (VDDP off leaves it near VSS
* or undefined). MPI_R sits at the top so that in power-down it alone has nearly VDD across it (MPI_QB then sees
* only the 0.2-0.3 V its leakage leaves on PI, little tunnelling); MNI_R is on and MNI_QB has no drain voltage.
XMPI_R  PI   PRST VDD  VDD  sg13_lv_pmos w=0.15u l=0.18u  ; off in power-down: L 0.18, 0.48 nA vs 0.61 at L 0.13
XMPI_QB Q    QIB  PI   VDD  sg13_lv_pmos w=0.15u l=0.13u  ; minimum: Q (10 fF) at 90% 1.2 ns after QIB, ss_cold
XMNI_QB Q    QIB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XMNI_R  Q    PRST VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum: holds Q at 0 while PRST is high
.ends cavrix_sa
