*==========================================================================
* cavrix_bleed.spice   VVDD strong bleed and decap
*==========================================================================
.subckt cavrix_bleed VDD VSS VVDD SLEEP HG

*--------------------------------------------------------------------------
* Power-down decode on VDD
*--------------------------------------------------------------------------
* PDB = NOT SLEEP; EN = NOR(PDB, SBG) runs the comparator only from the
* power-down entry until the latch sets. PMOS at L = 0.18 um have a third
* of the off current of 0.13 um at ff_hot.
XMNA_P   PDB  SLEEP  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMNA_N   PDB  SLEEP  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMEN_P1  EN1  PDB    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMEN_P2  EN   SBG    EN1  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMEN_N1  EN   PDB    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMEN_N2  EN   SBG    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* HG comparator
*--------------------------------------------------------------------------
* Common gate: XMHS, twice XMRD, outruns its equal sink once HG is within
* 28 to 68 mV of VDD (five corners, 12 mismatch draws). Both sinks are the
* same long device, so the width ratio and not Vt sets the trip.
XMRD   DB   DB   VDD  VDD  sg13_lv_pmos  w=2u     l=0.5u   ; 1 um^2 for ~4 mV Vt sigma
XMHS   HGS  DB   HG   VDD  sg13_lv_pmos  w=4u     l=0.5u   ; 2x XMRD sets the trip
XMDBP  DB   EN   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ; DB at VDD while off
XMRS   DB   EN   RS1  VSS  sg13_lv_nmos  w=0.15u  l=8u     ; ~1.3 uA diode sink
XMRSW  RS1  EN   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ; cuts the long device's leakage
XMHSS  HGS  EN   HS1  VSS  sg13_lv_nmos  w=0.15u  l=8u     ; equal to XMRS
XMHSW  HS1  EN   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ; equal to XMRSW

* HGS is held at VSS while off and for ~3 ns after EN rises: the sinks'
* channel charge would kick it up by ~0.6 V and set the latch with HG low.
XMHR    HGS  RSH  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQA_P  QA   EN   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQA_N  QA   EN   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQB_P  QB   QA   VDD  VDD  sg13_lv_pmos  w=0.15u  l=10u    ; ~3 ns rise, the release delay
XMQB_N  QB   QA   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ; QB falls at once with EN
XMQC_P  RSH  QB   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQC_N  RSH  QB   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Set latch
*--------------------------------------------------------------------------
* SBG = NOR(PDB, NOR(HGS, SBG)): on once HG is sensed, off within a gate
* delay of SLEEP falling.
XMLX_P1  LX1  HGS  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMLX_P2  LX   SBG  LX1  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMLX_N1  LX   HGS  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMLX_N2  LX   SBG  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMSG_P1  SG1  PDB  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x: strong bleed gate up in ns
XMSG_P2  SBG  LX   SG1  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ; 2x
XMSG_N1  SBG  PDB  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ; releases in ~0.1 ns at wake
XMSG_N2  SBG  LX   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Strong bleed
*--------------------------------------------------------------------------
XMSB  VVDD  SBG  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ; ~1.5 kohm at ss_cold, tau ~4 ns on 2.7 pF

*--------------------------------------------------------------------------
* VVDD decap
*--------------------------------------------------------------------------
XMDC   VSS  VVDD  VSS  VSS  sg13_lv_nmos  w=20u  l=8u  ng=4  ; ~2 pF: a row write drops VVDD < 20 mV
.ends cavrix_bleed
