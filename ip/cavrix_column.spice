*==========================================================================
* cavrix_column.spice   bitline precharge, keepers and write driver
*==========================================================================
.subckt cavrix_column BL BLB PREB WEN D VDDP VSS

*--------------------------------------------------------------------------
* Precharge and equaliser
*--------------------------------------------------------------------------
XMPRECHARGE_BL   BL    PREB  VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; VDDP - 50 mV in 0.6 ns at ss_cold, 8 allowed
XMPRECHARGE_BLB  BLB   PREB  VDDP  VDDP  sg13_lv_pmos  w=0.30u  l=0.13u  ; mirror of XMPRECHARGE_BL
XMEQUALISER      BL    PREB  BLB   VDDP  sg13_lv_pmos  w=0.30u  l=0.13u

*--------------------------------------------------------------------------
* Bitline keepers
*--------------------------------------------------------------------------
* Each keeper is gated by the other bitline: the line driven to VSS turns its
* partner's keeper fully on, so the held bitline needs no logic of its own
* (R4). In a read it only pulls up the bitline that stays high.
XMKEEPER_BL      BL    BLB   VDDP  VDDP  sg13_lv_pmos  w=0.80u  l=0.13u  ; held-line dip 51 mV at fs_hot, 65 allowed
XMKEEPER_BLB     BLB   BL    VDDP  VDDP  sg13_lv_pmos  w=0.80u  l=0.13u  ; mirror of XMKEEPER_BL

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
.ends cavrix_column
