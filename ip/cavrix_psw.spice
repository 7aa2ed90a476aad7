*==========================================================================
* cavrix_psw.spice   gated periphery rail, its reset and the clear
*==========================================================================
.subckt cavrix_psw VDD VSS VDDP VVDD SLEEP PRST PRSTB CLRB WLCL BLCL

*--------------------------------------------------------------------------
* Switch gate drive
*--------------------------------------------------------------------------
* PSLP, not SLEEP: the switch opens only once the flash clear is done.
XMB1_P   SWB    PSLP   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u        ; 2x: drives XMB2; L for leakage
XMB1_N   SWB    PSLP   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMB2_P   SWG    SWB    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u        ; switch off within 1 ns of PSLP rising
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
* In power-down the clamp holds VDDP at VSS (R15). Its gate is the switch
* driver's input, so it lets go before the slow switch turns on.
XMCLP    VDDP   PSLP   VSS   VSS  sg13_lv_nmos  w=0.15u  l=1u           ; weak: 0.2 us to VSS, 10 uA vs the switch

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

*--------------------------------------------------------------------------
* Flash clear: start
*--------------------------------------------------------------------------
* GO = NOR(PDB, VVDD): asleep, and the strong bleed has taken VVDD below
* about half VDD. In power-down most nodes below sit at VDD: their
* pull-downs are stacked minimum NMOS (a third of one device's leakage at
* ff_hot). Pull-ups that are off in power-down are 0.5 um long (a quarter).
XMPD_P    PDB    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMPD_N    PDB    SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMGO_P1   GO1    PDB    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMGO_P2   GO     VVDD   GO1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMGO_N1   GO     PDB    GN1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMGO_N1S  GN1    PDB    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMGO_N2   GO     VVDD   GN2   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMGO_N2S  GN2    VVDD   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Flash clear: delays
*--------------------------------------------------------------------------
* Each stage rises slowly through a long PMOS into a PMOS capacitor and
* falls within 1 ns, so SLEEP falling aborts the clear at once. In
* power-down every capacitor sits at VDD on both plates (no tunnelling).
* Stage 1: VVDD from the trip to below 50 mV before the wordlines rise
XMS1I_P   S1N    GO     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMS1I_N   S1N    GO     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS1_P    S1     S1N    VDD   VDD  sg13_lv_pmos  w=0.15u  l=10u          ; long: slow rise, the delay
XMS1_N    S1     S1N    S1M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS1_NS   S1M    S1N    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS1C     VDD    S1     VDD   VDD  sg13_lv_pmos  w=1u     l=1u           ; 21 ns at tt, 28 at ss_cold
XMT1B_P   T1B    S1     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMT1B_N   T1B    S1     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMT1_P    T1     T1B    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMT1_N    T1     T1B    T1M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMT1_NS   T1M    T1B    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* Stage 2: the wordline pulse
XMS2I_P   S2N    T1     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMS2I_N   S2N    T1     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS2_P    S2     S2N    VDD   VDD  sg13_lv_pmos  w=0.15u  l=10u          ; long: slow rise, the delay
XMS2_N    S2     S2N    S2M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS2_NS   S2M    S2N    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS2C     VDD    S2     VDD   VDD  sg13_lv_pmos  w=1u     l=1u           ; 21 ns at tt, 28 at ss_cold
XMT2B_P   T2B    S2     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMT2B_N   T2B    S2     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMT2_P    T2     T2B    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMT2_N    T2     T2B    T2M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMT2_NS   T2M    T2B    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* Stage 3: the wordlines' slow fall, then the switch opens
XMS3I_P   S3N    T2     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMS3I_N   S3N    T2     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS3_P    S3     S3N    VDD   VDD  sg13_lv_pmos  w=0.15u  l=10u          ; long: slow rise, the delay
XMS3_N    S3     S3N    S3M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS3_NS   S3M    S3N    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMS3C     VDD    S3     VDD   VDD  sg13_lv_pmos  w=4u     l=1.5u         ; 6x XMS1C: outlasts CLRB's rise
XMP3B_P   PSLPB  S3     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMP3B_N   PSLPB  S3     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMP3_P    PSLP   PSLPB  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.18u        ; 2x: switch driver and clamp
XMP3_N    PSLP   PSLPB  P3M   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMP3_NS   P3M    PSLPB  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

*--------------------------------------------------------------------------
* Flash clear: wordline and bitline controls
*--------------------------------------------------------------------------
* WLON = NOR(T1B, T2): from the end of stage 1 to the end of stage 2
XMWO_P1   WO1    T1B    VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.18u
XMWO_P2   WLON   T2     WO1   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMWO_N1   WLON   T1B    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMWO_N2   WLON   T2     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* CLRB = NOT WLON, from VDDP: low, it raises every wordline. In power-down
* it sits at VSS with VDDP, so that no wordline driver's gate is biased.
* Its slow rise lets the wordlines fall over tens of ns: the storage nodes
* then follow their bitlines at VSS down to about the pass gates' Vt, and
* the wordline's last swing couples less into them.
XMCB_P    CLRB   WLON   VDDP  VDDP sg13_lv_pmos  w=0.15u  l=1u           ; long: 0.2 pF up in about 40 ns
* Awake and at the wake CLRB follows VDDP through XMCB_W: with the slow
* device alone every wordline rose while VDDP came up.
XMCB_W    CLRB   SLEEP  VDDP  VDDP sg13_lv_pmos  w=0.60u  l=0.13u        ; 4x: tracks the 8 ns VDDP ramp
XMCB_N    CLRB   WLON   VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u        ; 4x: wordlines up within 2 ns
* With VDDP off both drivers are off: an off NMOS holds CLRB at VSS against
* the gate leakage of XMCN_P, which would float it up.
XMCB_L    CLRB   VSS    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; leakage only: nA against 2 uA awake
* WLCL = NOR(PRSTB, WLON): the wordline clamps, off during the clear
XMWC_P1   WC1    PRSTB  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMWC_P2   WLCL   WLON   WC1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMWC_N1   WLCL   PRSTB  WN1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMWC_N1S  WN1    PRSTB  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMWC_N2   WLCL   WLON   WN2   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMWC_N2S  WN2    WLON   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* BLCL = OR(SLEEP, CLRBN): the bitlines stay at VSS until CLRB is high and
* every wordline down, also when SLEEP falls amid the clear (an abort) and
* at the wake, until VDDP is up. CLRBN's trip is high: CLRB near VDDP.
XMCN_P    CLRBN  CLRB   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x over a stack: trip high
XMCN_N    CLRBN  CLRB   CNM   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCN_NS   CNM    CLRB   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMBC_P1   BC1    SLEEP  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMBC_P2   BLCLB  CLRBN  BC1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u        ; 2x: series pair
XMBC_N1   BLCLB  SLEEP  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMBC_N2   BLCLB  CLRBN  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMBD_P    BLCL   BLCLB  VDD   VDD  sg13_lv_pmos  w=1.20u  l=0.13u        ; 8x: 16 columns, 0.3 pF, in 1 ns
XMBD_N    BLCL   BLCLB  BDM   VSS  sg13_lv_nmos  w=0.30u  l=0.13u        ; 2x stack: released in 4 ns at the wake
XMBD_NS   BDM    BLCLB  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u
.ends cavrix_psw
