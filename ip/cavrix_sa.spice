*==========================================================================
* cavrix_sa.spice   StrongARM sense amplifier, latch and Q isolation
*==========================================================================
.subckt cavrix_sa BL BLB SAE PRST Q VDDP VDD VSS

*--------------------------------------------------------------------------
* StrongARM latch
*--------------------------------------------------------------------------
* The bitline swing is full, so offset does not matter. The input pair's
* channel charge kicks the floating high bitline down by up to 0.16 V at
* ff_hot when SAE rises; harmless, as every wordline is low then.
XMTAIL   TAIL  SAE   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ; OB or O falls 0.11 ns after SAE at ss_cold
XMIN_L   DL    BL    TAIL  VSS   sg13_lv_nmos  w=1.00u  l=0.20u  ; input pair about 1/0.2 um, as planned
XMIN_R   DR    BLB   TAIL  VSS   sg13_lv_nmos  w=1.00u  l=0.20u  ; mirror of XMIN_L
XMNX_L   OB    O     DL    VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ; half the input pair: fast regeneration
XMNX_R   O     OB    DR    VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ; mirror of XMNX_L
XMPX_L   OB    O     VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: holds the winning high output
XMPX_R   O     OB    VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; mirror of XMPX_L

*--------------------------------------------------------------------------
* Reset
*--------------------------------------------------------------------------
XMPR_OB  OB    SAE   VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; as XMPX: restores OB in the 9.5 ns of reset
XMPR_O   O     SAE   VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; mirror of XMPR_OB
XMPR_DL  DL    SAE   VDDP  VDDP  sg13_lv_pmos  w=0.15u  l=0.13u
XMPR_DR  DR    SAE   VDDP  VDDP  sg13_lv_pmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* SR latch
*--------------------------------------------------------------------------
* QI = NOT(OB.QIB + PRST), QIB = NAND(O, QI)
XMPS_R   PS    PRST  VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: QI still rises in < 0.2 ns
XMPS_OB  QI    OB    PS    VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: two-high pull-up with XMPS_R
XMPS_QB  QI    QIB   PS    VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: two-high pull-up with XMPS_R
XMNS_OB  QI    OB    NS    VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; 2x: two-high stack
XMNS_QB  NS    QIB   VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; 2x: two-high stack
XMNS_R   QI    PRST  VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u
XMPN_O   QIB   O     VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: as strong as the QI side
XMPN_QI  QIB   QI    VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: as strong as the QI side
XMNN_O   QIB   O     NN    VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; 2x: two-high stack
XMNN_QI  NN    QI    VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ; 2x: two-high stack

*--------------------------------------------------------------------------
* Q isolation on VDD
*--------------------------------------------------------------------------
* Q = NOR(QIB, PRST). XMPI_R sits at the top so that in power-down it alone
* has nearly VDD across it, and XMPI_QB sees little tunnelling.
XMPI_R   PI    PRST  VDD   VDD   sg13_lv_pmos  w=0.15u  l=0.18u  ; 0.48 nA off at ff_hot, 0.61 at L = 0.13 um
XMPI_QB  Q     QIB   PI    VDD   sg13_lv_pmos  w=0.15u  l=0.13u
XMNI_QB  Q     QIB   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u
XMNI_R   Q     PRST  VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u
.ends cavrix_sa
