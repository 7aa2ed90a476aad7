*==========================================================================
* cavrix_psw.spice   gated periphery rail and its reset
*==========================================================================
.subckt cavrix_psw VDD VSS VDDP SLEEP PRST PRSTB

*--------------------------------------------------------------------------
* Switch gate drive
*--------------------------------------------------------------------------
XMB1_P   SWB    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u        ; 2x: drives XMB2; L for leakage
XMB1_N   SWB    SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB2_P   SWG    SWB    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u        ; switch off within 1 ns of SLEEP rising
* The gate is pulled down by about 1.3 uA, so VDDP ramps over 7 to 9 ns
* rather than 1.3 ns. The inrush is a fifth, and the periphery's latches
* power up under reset on a smooth rail.
XMB2_N1  SWG    SWB    B2N   VSS  sg13_lv_nmos  w=0.15u  l=8u           ; long: slow turn-on, 1.3 uA
XMB2_N2  B2N    SWB    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        ; blocks the long device's leakage (RSCE)

*--------------------------------------------------------------------------
* Switch, decap and clamp
*--------------------------------------------------------------------------
XMSW     VDDP   SWG    VDD   VDD  sg13_lv_pmos  w=24u    l=0.26u  ng=8  ; 15 nA off at ff_hot; 250 ohm at ss_cold
XMDCP    VSS    VDDP   VSS   VSS  sg13_lv_nmos  w=10u    l=8u     ng=2  ; 1 pF: supplies the 2 ns precharge pulse
* While SLEEP is high the clamp holds VDDP at VSS, and the bitlines sit at VSS
* with it (both within 0.3 mV at ff_hot in power-down), so no bitline feeds a
* cell whose supply descends (R15). Its gate is the pin: it lets go before the
* slow switch turns on.
XMCLP    VDDP   SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u  l=1u           ; weak: 0.2 us to VSS, 10 uA vs the switch

*--------------------------------------------------------------------------
* VDDP comparator
*--------------------------------------------------------------------------
* Common gate, biased only while EN is high. XMVS outruns its equal sink once
* VDDP is above 90 to 93% of VDD. Its output is held at VSS for 3 ns after EN
* rises, while the sinks' channels form.
XMRD     DB     DB     VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u         ; reference diode; 6 mV Vt sigma
XMVS     VUS    DB     VDDP  VDD  sg13_lv_pmos  w=6u     l=0.5u         ; 6x XMRD: trips 85 to 125 mV below VDD
XMDBP    DB     EN     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMRS     DB     EN     RS1   VSS  sg13_lv_nmos  w=0.15u  l=8u           ; diode sink, 1.3 uA
XMRSW    RS1    EN     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        ; blocks the long device's leakage
XMVSS    VUS    EN     VS1   VSS  sg13_lv_nmos  w=0.15u  l=8u           ; = XMRS, sets the trip
XMVSW    VS1    EN     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        ; = XMRSW
XMVR     VUS    RSV    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Comparator output release
*--------------------------------------------------------------------------
* RSV = NOT EN, delayed on EN rising only
XMQA_P   QA     EN     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQA_N   QA     EN     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQB_P   QB     QA     VDD   VDD  sg13_lv_pmos  w=0.15u  l=10u          ; long: 3 ns rise, the release delay
XMQB_N   QB     QA     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMQC_P   RSV    QB     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMQC_N   RSV    QB     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Delay after sensing
*--------------------------------------------------------------------------
XMD1_P   VD1    VUS    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMD1_N   VD1    VUS    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMD2_P   VUD    VD1    VDD   VDD  sg13_lv_pmos  w=0.15u  l=4u           ; long: 2 ns delay, little leakage
XMD2_N   VUD    VD1    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Comparator enable
*--------------------------------------------------------------------------
* EN = NOR(SLEEP, VUPL)
XMEN_P1  EN1    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMEN_P2  EN     VUPL   EN1   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMEN_N1  EN     SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMEN_N2  EN     VUPL   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Set latch
*--------------------------------------------------------------------------
* VUPL = NOR(SLEEP, NOR(VUD, VUPL))
XMLY_P1  LY1    VUD    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMLY_P2  LY     VUPL   LY1   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMLY_N1  LY     VUD    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMLY_N2  LY     VUPL   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMLU_P1  LU1    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMLU_P2  VUPL   LY     LU1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMLU_N1  VUPL   SLEEP  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; 2x: clears VUPL in one gate delay
XMLU_N2  VUPL   LY     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Reset drivers
*--------------------------------------------------------------------------
* PRST = NOT VUPL, PRSTB = NOT PRST, about 50 fF each
XMRP_P   PRST   VUPL   VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.18u        ; 4x: 0.3 ns rise; L for leakage
XMRP_N   PRST   VUPL   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; 2x
XMRB_P   PRSTB  PRST   VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.18u        ; 4x; L for leakage
XMRB_N   PRSTB  PRST   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; 2x: 0.2 ns fall
.ends cavrix_psw
