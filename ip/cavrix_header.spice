*==========================================================================
* cavrix_header.spice   array header, its slow gate drive and bias leg
*==========================================================================
.subckt cavrix_header VDD VSS VVDD IBIAS SLEEP HG NBIAS

*--------------------------------------------------------------------------
* Always-on logic
*--------------------------------------------------------------------------
* SLEEPB = NOT SLEEP. PMOS at L = 0.18 um leak a third of 0.13 um at ff_hot.
XMSB_P   SLEEPB  SLEEP   VDD    VDD  sg13_lv_pmos  w=0.30u  l=0.18u        ; 2x: pull-up on within a gate delay
XMSB_N   SLEEPB  SLEEP   VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Bias leg
*--------------------------------------------------------------------------
* Open in power-down, so IBIAS carries no current there.
XMBSW    IBIAS   SLEEPB  NBIAS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u        ; NMOS passes the diode's 0.3 V
XMDIO    NBIAS   NBIAS   VSS    VSS  sg13_lv_nmos  w=1u     l=1u           ; 0.3 V at 1 uA; long for matching
XMNBCL   NBIAS   SLEEP   VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u        ; NBIAS to VSS in power-down

*--------------------------------------------------------------------------
* Starved inverter on HG
*--------------------------------------------------------------------------
XMPU     HG      SLEEPB  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u        ; HG to VDD within 10 ns
XMEN     HG      SLEEPB  NST    VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; drops < 10 mV at 1 uA
XMSTV    NST     NBIAS   VSS    VSS  sg13_lv_nmos  w=1u     l=1u           ; mirror of XMDIO: HG falls at IBIAS/C_HG

*--------------------------------------------------------------------------
* Gate capacitor and header
*--------------------------------------------------------------------------
* C_HG stays in depletion, at a fifth of its capacitance, until HG is a |Vtp|
* below VDD and the header starts to conduct. The dead time is short and the
* VVDD ramp is slow, set by IBIAS and C_HG.
XMCHG    VDD     HG      VDD    VDD  sg13_lv_pmos  w=8u     l=9u     ng=2  ; C_HG 0.88 pF, unbiased in power-down
XMHDR    VVDD    HG      VDD    VDD  sg13_lv_pmos  w=4u     l=0.18u  ng=4  ; 5 nA off at ff_hot, 1 kohm on at ss_cold
.ends cavrix_header
