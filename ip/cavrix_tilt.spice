*==========================================================================
* cavrix_tilt.spice   VVDDR split from VVDD for the tilted wake
*==========================================================================
.subckt cavrix_tilt VDD VSS VVDD VVDDR SLEEP TILT0 TILT1 TILT2 TILT3 TILT4 TILT5 TPOL NBIAS

*--------------------------------------------------------------------------
* Sleep drivers
*--------------------------------------------------------------------------
* PMOS at L = 0.18 um leak a third of 0.13 um at ff_hot.
XMSL_P   SLB   SLEEP  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMSL_N   SLB   SLEEP  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Code and sign latches
*--------------------------------------------------------------------------
* Transparent while SLEEP is high, held through the wake: a code or sign
* changed during a wake takes effect at the next wake only.
XMI0_N   TILT0  SLEEP  L0   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI0_P   TILT0  SLB    L0   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA0_P   LB0    L0     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA0_N   LB0    L0     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB0_P   LT0    LB0    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB0_N   LT0    LB0    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF0_N   LT0    SLB    L0   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF0_P   LT0    SLEEP  L0   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMI1_N   TILT1  SLEEP  L1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI1_P   TILT1  SLB    L1   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA1_P   LB1    L1     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA1_N   LB1    L1     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB1_P   LT1    LB1    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB1_N   LT1    LB1    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF1_N   LT1    SLB    L1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF1_P   LT1    SLEEP  L1   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMI2_N   TILT2  SLEEP  L2   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI2_P   TILT2  SLB    L2   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA2_P   LB2    L2     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA2_N   LB2    L2     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB2_P   LT2    LB2    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB2_N   LT2    LB2    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF2_N   LT2    SLB    L2   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF2_P   LT2    SLEEP  L2   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMI3_N   TILT3  SLEEP  L3   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI3_P   TILT3  SLB    L3   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA3_P   LB3    L3     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA3_N   LB3    L3     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB3_P   LT3    LB3    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB3_N   LT3    LB3    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF3_N   LT3    SLB    L3   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF3_P   LT3    SLEEP  L3   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMI4_N   TILT4  SLEEP  L4   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI4_P   TILT4  SLB    L4   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA4_P   LB4    L4     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA4_N   LB4    L4     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB4_P   LT4    LB4    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB4_N   LT4    LB4    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF4_N   LT4    SLB    L4   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF4_P   LT4    SLEEP  L4   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMI5_N   TILT5  SLEEP  L5   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMI5_P   TILT5  SLB    L5   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMA5_P   LB5    L5     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMA5_N   LB5    L5     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB5_P   LT5    LB5    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMB5_N   LT5    LB5    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF5_N   LT5    SLB    L5   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMF5_P   LT5    SLEEP  L5   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

XMIP_N   TPOL   SLEEP  LP   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMIP_P   TPOL   SLB    LP   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMAP_P   LPB    LP     VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAP_N   LPB    LP     VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMBP_P   LTP    LPB    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMBP_N   LTP    LPB    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMFP_N   LTP    SLB    LP   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMFP_P   LTP    SLEEP  LP   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Enable
*--------------------------------------------------------------------------
* ANY = NAND(LB0..LB5); EN = NOR(NOT ANY, SLEEP, TIED); TIE = NOT EN.
XMAN_P0  ANY   LB0   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_P1  ANY   LB1   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_P2  ANY   LB2   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_P3  ANY   LB3   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_P4  ANY   LB4   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_P5  ANY   LB5   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMAN_N0  ANY   LB0   AN1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMAN_N1  AN1   LB1   AN2   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMAN_N2  AN2   LB2   AN3   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMAN_N3  AN3   LB3   AN4   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMAN_N4  AN4   LB4   AN5   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMAN_N5  AN5   LB5   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMZR_P   ZERO  ANY   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMZR_N   ZERO  ANY   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMEN_P1  EN1   ZERO  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u
XMEN_P2  EN2   SLEEP EN1   VDD  sg13_lv_pmos  w=0.30u  l=0.18u
XMEN_P3  EN    TIED  EN2   VDD  sg13_lv_pmos  w=0.30u  l=0.18u
XMEN_N1  EN    ZERO  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMEN_N2  EN    SLEEP VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMEN_N3  EN    TIED  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMTB_P   TIE   EN    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u
XMTB_N   TIE   EN    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* TIEA = NOR(EN, SLEEP): the NMOS tie is off in power-down, where its gate
* at VDD leaked about 11 nA at ff_hot; the resistor joins the rails there.
* Its gate rises over ~10 ns at the wake: a fast edge kicked VVDDR 1.3 mV.
XMTA_P1  TA1   EN    VDD   VDD  sg13_lv_pmos  w=0.15u  l=4u      ; slow TIEA rise
XMTA_P2  TIEA  SLEEP TA1   VDD  sg13_lv_pmos  w=0.15u  l=4u      ; slow TIEA rise
XMTA_N1  TIEA  EN    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMTA_N2  TIEA  SLEEP VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Bit enables
*--------------------------------------------------------------------------
* A chosen bit runs into its dump before DEN and after it, so that its
* source never swings: a switched-off source pulled its gate line at the
* turn-on and gave up to 1.7x the split for tens of ns.
* Bk = AND(LTk, DEN) to the rails, Dk = NOR(LBk, DEN) to the dump.
XMG0_P1  BB0   LT0   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG0_P2  BB0   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG0_N1  BB0   LT0   G0    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG0_N2  G0    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH0_P   B0    BB0   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH0_N   B0    BB0   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ0_P1  J0    LB0   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ0_P2  D0    DEN   J0    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ0_N1  D0    LB0   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ0_N2  D0    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK0_P   DB0   D0    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK0_N   DB0   D0    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMG1_P1  BB1   LT1   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG1_P2  BB1   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG1_N1  BB1   LT1   G1    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG1_N2  G1    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH1_P   B1    BB1   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH1_N   B1    BB1   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ1_P1  J1    LB1   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ1_P2  D1    DEN   J1    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ1_N1  D1    LB1   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ1_N2  D1    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK1_P   DB1   D1    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK1_N   DB1   D1    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMG2_P1  BB2   LT2   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG2_P2  BB2   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG2_N1  BB2   LT2   G2    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG2_N2  G2    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH2_P   B2    BB2   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH2_N   B2    BB2   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ2_P1  J2    LB2   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ2_P2  D2    DEN   J2    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ2_N1  D2    LB2   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ2_N2  D2    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK2_P   DB2   D2    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK2_N   DB2   D2    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMG3_P1  BB3   LT3   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG3_P2  BB3   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG3_N1  BB3   LT3   G3    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG3_N2  G3    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH3_P   B3    BB3   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH3_N   B3    BB3   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ3_P1  J3    LB3   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ3_P2  D3    DEN   J3    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ3_N1  D3    LB3   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ3_N2  D3    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK3_P   DB3   D3    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK3_N   DB3   D3    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMG4_P1  BB4   LT4   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG4_P2  BB4   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG4_N1  BB4   LT4   G4    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG4_N2  G4    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH4_P   B4    BB4   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH4_N   B4    BB4   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ4_P1  J4    LB4   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ4_P2  D4    DEN   J4    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ4_N1  D4    LB4   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ4_N2  D4    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK4_P   DB4   D4    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK4_N   DB4   D4    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

XMG5_P1  BB5   LT5   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG5_P2  BB5   DEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMG5_N1  BB5   LT5   G5    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMG5_N2  G5    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMH5_P   B5    BB5   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMH5_N   B5    BB5   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ5_P1  J5    LB5   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ5_P2  D5    DEN   J5    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMJ5_N1  D5    LB5   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMJ5_N2  D5    DEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMK5_P   DB5   D5    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMK5_N   DB5   D5    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Bias
*--------------------------------------------------------------------------
* NBIAS reaches the block only in a tilted wake, so a plain wake's header
* sees one switch junction more. 32 uA diodes charge the DAC gates within
* the header's dead time (8 uA left the split short at 0.2 V, ss_cold).
* Long NMOS leak most at ff_hot, so each is cut by a minimum-length switch
* when off.
* The sink DAC sits on NSS, cut from VSS when off: with VDD across them
* through the dumps the long sinks leaked about 30 nA at ff_hot.
XMNH     NSS    EN     VSS   VSS  sg13_lv_nmos  w=32u    l=0.13u ng=8   ; 2 mV at 126 uA
XMNS     NBIAS  EN     NBL   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMNC     NBL    TIE    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMR1     PD1    NBL    R1S   VSS  sg13_lv_nmos  w=2u     l=1u           ; 2 uA: 2x the header's diode
XMR1W    R1S    EN     VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u        ; cuts XMR1's leakage when off
XMR2     PD1    PD1    VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u
XMR2C    PD1    EN     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMR3     ND     PD1    VDD   VDD  sg13_lv_pmos  w=16u    l=0.5u  ng=4   ; 32 uA
XMR4     ND     ND     VSS   VSS  sg13_lv_nmos  w=32u    l=1u    ng=8   ; sink reference, 32 uA
XMR4C    ND     TIE    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMR5     PG     ND     R5S   VSS  sg13_lv_nmos  w=32u    l=1u    ng=8   ; 32 uA
XMR5W    R5S    EN     VSS   VSS  sg13_lv_nmos  w=4u     l=0.13u        ; cuts XMR5's leakage when off
XMR6     PG     PG     VDD   VDD  sg13_lv_pmos  w=32u    l=1u    ng=8   ; source reference, 32 uA
XMR6C    PG     EN     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Source DAC
*--------------------------------------------------------------------------
* Unit 2 uA: one step is 2 uA x 146 ohm, 0.38 mV at tt.
XMPS0    SP0   PG    VDD   VDD  sg13_lv_pmos  w=2u    l=1u           ; 2 uA, 1/16 of XMR6; L for output resistance
XMPS1    SP1   PG    VDD   VDD  sg13_lv_pmos  w=4u    l=1u
XMPS2    SP2   PG    VDD   VDD  sg13_lv_pmos  w=8u    l=1u    ng=2
XMPS3    SP3   PG    VDD   VDD  sg13_lv_pmos  w=16u   l=1u    ng=4
XMPS4    SP4   PG    VDD   VDD  sg13_lv_pmos  w=32u   l=1u    ng=8
XMPS5    SP5   PG    VDD   VDD  sg13_lv_pmos  w=64u   l=1u    ng=16
XMPW0    SRC   BB0   SP0   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMPW1    SRC   BB1   SP1   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMPW2    SRC   BB2   SP2   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMPW3    SRC   BB3   SP3   VDD  sg13_lv_pmos  w=2u    l=0.13u
XMPW4    SRC   BB4   SP4   VDD  sg13_lv_pmos  w=4u    l=0.13u
XMPW5    SRC   BB5   SP5   VDD  sg13_lv_pmos  w=8u    l=0.13u  ng=2
XMPD0    VSS   DB0   SP0   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMPD1    VSS   DB1   SP1   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMPD2    VSS   DB2   SP2   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMPD3    VSS   DB3   SP3   VDD  sg13_lv_pmos  w=2u    l=0.13u
XMPD4    VSS   DB4   SP4   VDD  sg13_lv_pmos  w=4u    l=0.13u
XMPD5    VSS   DB5   SP5   VDD  sg13_lv_pmos  w=8u    l=0.13u  ng=2

*--------------------------------------------------------------------------
* Sink DAC
*--------------------------------------------------------------------------
XMNS0    SN0   ND    NSS   VSS  sg13_lv_nmos  w=2u    l=1u           ; 2 uA, 1/16 of XMR4; wide for headroom at 0.2 V
XMNS1    SN1   ND    NSS   VSS  sg13_lv_nmos  w=4u    l=1u
XMNS2    SN2   ND    NSS   VSS  sg13_lv_nmos  w=8u    l=1u    ng=2
XMNS3    SN3   ND    NSS   VSS  sg13_lv_nmos  w=16u   l=1u    ng=4
XMNS4    SN4   ND    NSS   VSS  sg13_lv_nmos  w=32u   l=1u    ng=8
XMNS5    SN5   ND    NSS   VSS  sg13_lv_nmos  w=64u   l=1u    ng=16
XMNW0    SNK   B0    SN0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XMNW1    SNK   B1    SN1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XMNW2    SNK   B2    SN2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMNW3    SNK   B3    SN3   VSS  sg13_lv_nmos  w=1u    l=0.13u
XMNW4    SNK   B4    SN4   VSS  sg13_lv_nmos  w=2u    l=0.13u
XMNW5    SNK   B5    SN5   VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=2
XMND0    VDD   D0    SN0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XMND1    VDD   D1    SN1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XMND2    VDD   D2    SN2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMND3    VDD   D3    SN3   VSS  sg13_lv_nmos  w=1u    l=0.13u
XMND4    VDD   D4    SN4   VSS  sg13_lv_nmos  w=2u    l=0.13u
XMND5    VDD   D5    SN5   VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=2

*--------------------------------------------------------------------------
* Sign steering
*--------------------------------------------------------------------------
* TPOL = 1: source into VVDDR, sink from VVDD, VVDDR above VVDD. Wide, so
* that the sink keeps its headroom at VVDD = 0.2 V with 126 uA. All are off
* unless EN: their NMOS gates at VDD over a grounded channel leak at ff_hot.
* S1N = NOR(LPB, TIE), S0N = NOR(LTP, TIE), S1P and S0P their inverses.
XMQ1_P1  Q1    LPB   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ1_P2  S1N   TIE   Q1    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ1_N1  S1N   LPB   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQ1_N2  S1N   TIE   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQ2_P   S1P   S1N   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ2_N   S1P   S1N   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQ3_P1  Q3    LTP   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ3_P2  S0N   TIE   Q3    VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ3_N1  S0N   LTP   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQ3_N2  S0N   TIE   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQ4_P   S0P   S0N   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQ4_N   S0P   S0N   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMSR_N   SRC   S1N   VVDDR  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMSR_P   SRC   S1P   VVDDR  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMSV_N   SRC   S0N   VVDD   VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMSV_P   SRC   S0P   VVDD   VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMKV_N   SNK   S1N   VVDD   VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMKV_P   SNK   S1P   VVDD   VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMKR_N   SNK   S0N   VVDDR  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMKR_P   SNK   S0P   VVDDR  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2

*--------------------------------------------------------------------------
* Split resistor
*--------------------------------------------------------------------------
* The DAC current enters and leaves VVDDR at this resistor's tap, so none
* of it runs along the drawn rail.
XRS      VVDDR  VVDD  VSS  rppd  w=4u  l=2u     ; 146 ohm typical: 0.545 mV a step at 199 ohm (tt)

*--------------------------------------------------------------------------
* Tie
*--------------------------------------------------------------------------
XMTIE_N  VVDDR  TIEA  VVDD  VSS   sg13_lv_nmos  w=32u  l=0.13u  ng=8  ; low VVDD; < 0.5 mV at code 0
XMTIE_P  VVDDR  EN    VVDD  VVDD  sg13_lv_pmos  w=32u  l=0.13u  ng=8  ; high VVDD

*--------------------------------------------------------------------------
* Tie comparator
*--------------------------------------------------------------------------
* Common gate: XMCS, 2x XMCD, outruns its equal sink once VVDD is within
* about 40 mV of VDD (3x tripped at 92.4 to 94.6% of VDD, tt).
XMCD     CD    CD    VDD   VDD  sg13_lv_pmos  w=1u    l=1u
XMCDC    CD    EN    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.13u
XMCK     CD    ND    CKS   VSS  sg13_lv_nmos  w=2u    l=1u            ; 2 uA
XMCKW    CKS   EN    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMCS     CO    CD    VVDD  VDD  sg13_lv_pmos  w=2u    l=1u            ; 2x XMCD sets the trip
XMCL     CO    ND    CLS   VSS  sg13_lv_nmos  w=2u    l=1u            ; equal to XMCK
XMCLW    CLS   EN    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMCR     CO    TIE   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMCI_P   COB   CO    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMCI_N   COB   CO    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMCJ_P   SET   COB   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMCJ_N   SET   COB   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

*--------------------------------------------------------------------------
* DAC window
*--------------------------------------------------------------------------
* The sink has no headroom at VVDD = 0, so the DAC waits for VVDD to pass
* ~0.1 V (UP): during the dead time any source current would charge VVDD.
* XMUC hangs on the sink line ND, which settles before PG: a detector with
* its own slower diode let UO rise early and lifted VVDD by up to 240 mV.
* Near VDD the source runs out of headroom while the sink does not, so the
* DAC stops about 0.1 V below VDD (HI) and lets VVDD reach the tie.
XMUC     UO    ND    VVDD  VSS  sg13_lv_nmos  w=4u    l=1u            ; 4 uA at VVDD = 0, 16x its load: trips at ~n Vt ln 16
XMUL     UO    PG    VDD   VDD  sg13_lv_pmos  w=1u    l=4u            ; ~0.25 uA, all it puts into VVDD
XMUR     UO    TIE   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMUI_P   UOB   UO    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMUI_N   UOB   UO    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

XMHS     HO    CD    VVDD  VDD  sg13_lv_pmos  w=8u    l=1u    ng=2    ; 8x XMCD: trips ~0.1 V below VDD
XMHL     HO    ND    HLS   VSS  sg13_lv_nmos  w=2u    l=1u            ; equal to XMCK
XMHLW    HLS   EN    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMHR     HO    TIE   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMHI_P   HOB   HO    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMHI_N   HOB   HO    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMHJ_P   HI    HOB   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMHJ_N   HI    HOB   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

* DEN = NOR(TIE, UOB, HI)
XMDN_P1  DN1   TIE   VDD   VDD  sg13_lv_pmos  w=0.30u l=0.18u
XMDN_P2  DN2   UOB   DN1   VDD  sg13_lv_pmos  w=0.30u l=0.18u
XMDN_P3  DEN   HI    DN2   VDD  sg13_lv_pmos  w=0.30u l=0.18u
XMDN_N1  DEN   TIE   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMDN_N2  DEN   UOB   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMDN_N3  DEN   HI    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

*--------------------------------------------------------------------------
* Tie latch
*--------------------------------------------------------------------------
* TIED = NOR(SLEEP, TIEDN), TIEDN = NOR(SET, TIED): set once in a wake,
* cleared by SLEEP.
XMT1_P1  T1    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMT1_P2  TIED  TIEDN  T1    VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMT1_N1  TIED  SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMT1_N2  TIED  TIEDN  VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMT2_P1  T2    SET    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMT2_P2  TIEDN TIED   T2    VDD  sg13_lv_pmos  w=0.15u l=0.18u
XMT2_N1  TIEDN SET    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMT2_N2  TIEDN TIED   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
.ends cavrix_tilt
