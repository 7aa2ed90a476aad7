*==========================================================================
* cavrix_column.spice   bitline precharge, keepers, write driver and clear
*==========================================================================
.subckt cavrix_column BL BLB PREB WEN D BLCL VDDP VSS

*--------------------------------------------------------------------------
* Pull-up cut
*--------------------------------------------------------------------------
* Precharge and keepers take VDDP through XMCUT, which BLCL opens for the
* flash clear and the power-down, so that the bitlines can be held at VSS.
* It adds its resistance to the keeper's in a write (held-line dip).
XMCUT            VCOL  BLCL  VDDP  VDDP  sg13_lv_pmos  w=8u     l=0.13u  ng=4  ; held-line dip +1.6 mV at fs_hot

*--------------------------------------------------------------------------
* Precharge and equaliser
*--------------------------------------------------------------------------
XMPRECHARGE_BL   BL    PREB  VCOL  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; VDDP - 50 mV in 0.6 ns at ss_cold, 8 allowed
XMPRECHARGE_BLB  BLB   PREB  VCOL  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; mirror of XMPRECHARGE_BL
XMEQUALISER      BL    PREB  BLB   VDDP  sg13_lv_pmos  w=0.30u  l=0.13u

*--------------------------------------------------------------------------
* Bitline keepers
*--------------------------------------------------------------------------
* Each keeper is gated by the other bitline: the line driven to VSS turns its
* partner's keeper fully on, so the held bitline needs no logic of its own
* (R4). In a read it only pulls up the bitline that stays high.
XMKEEPER_BL      BL    BLB   VCOL  VDDP  sg13_lv_pmos  w=0.80u  l=0.13u  ; held-line dip 51 mV at fs_hot, 65 allowed
XMKEEPER_BLB     BLB   BL    VCOL  VDDP  sg13_lv_pmos  w=0.80u  l=0.13u  ; mirror of XMKEEPER_BL

*--------------------------------------------------------------------------
* Write pull-down
*--------------------------------------------------------------------------
* One enable device serves both sides; only one data device conducts.
XMDRIVE_BL       BL    DB    SINK  VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ; two-high stack: 54 mV at sf_cold, 0.13 V trip
XMDRIVE_BLB      BLB   D     SINK  VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ; mirror of XMDRIVE_BL
XMENABLE         SINK  WEN   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ; as the data devices

*--------------------------------------------------------------------------
* Data inverter
*--------------------------------------------------------------------------
XMINVERTER_P     DB    D     VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: balanced edges
XMINVERTER_N     DB    D     VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Bitline clear
*--------------------------------------------------------------------------
* BLCL is driven from VDD: both bitlines sit at VSS through the flash clear
* and the whole power-down, whatever VDDP does.
XMCLEAR_BL       BL    BLCL  VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ; 30 fF line to VSS in 2 ns
XMCLEAR_BLB      BLB   BLCL  VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ; mirror of XMCLEAR_BL
.ends cavrix_column
