* cavrix_psw: the gated periphery rail VDDP and the periphery reset PRST/PRSTB.
* Ports: VDD (always-on supply), VSS, VDDP (output, gated periphery rail), SLEEP (input, VDD level),
*        PRST (output, active-high periphery reset, VDD level), PRSTB (output, its complement).
* States: SLEEP=1 (skew bleed and power-down): switch off, VDDP clamped to VSS, PRST high.
*         SLEEP falls: switch on (VDDP rises in 15 to 20 ns); PRST stays high until VDDP is sensed up, then a short
*         delay; the sensing comparator is then switched off and PRST held low by a latch.
*         SLEEP rises: PRST high at once (two gate delays), switch off.
* VDDP sensing: a common-gate comparator. XMRD (diode from VDD) sets DB a Vsg below VDD; XMVS, 6x wider, with its
*         source on VDDP and gate on DB, outruns its equal sink once VDDP is above 90.0 to 92.9% of VDD (five
*         corners, 12 mismatch draws). Its output is held at VSS for ~3 ns after the comparator is enabled, while
*         the sinks' channels form.
* Budget: VDDP up within 100 ns of SLEEP falling at ss_cold; VDDP droop < 60 mV during precharge (150 uA for 2 ns
*         every 20 ns on ~0.4 pF); switch off current <= 40 nA at ff_hot (benches/blocks/power_tb.sp:
*         vddp_rise_ns, prst_release_ns, vddp_droop_mv, i_pd_psw_na).
* Devices: 41.
.subckt cavrix_psw VDD VSS VDDP SLEEP PRST PRSTB
* --- switch gate drive: SWG = SLEEP, buffered
XMB1_P SWB SLEEP VDD VDD sg13_lv_pmos w=0.30u l=0.18u   ; 2x minimum: drives XMB2; L for leakage
XMB1_N SWB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum
XMB2_P SWG SWB VDD VDD sg13_lv_pmos w=0.60u l=0.13u     ; turns the switch off within ~1 ns of SLEEP rising
* The switch gate is pulled down by about 1.3 uA, so VDDP ramps over 7 to 9 ns (10 to 90%) instead of about
* 1.3 ns: the inrush from VDD is a fifth, and the periphery's latches power up under reset on a smooth rail.
* The minimum-length device below the long one keeps the stack's off current at that of two minimum devices.
XMB2_N1 SWG SWB B2N VSS sg13_lv_nmos w=0.15u l=8u      ; long L sets the slow turn-on, ~1.3 uA at VDD
XMB2_N2 B2N SWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum: blocks the long device's leakage (RSCE)
* --- switch and decap
XMSW   VDDP SWG VDD VDD sg13_lv_pmos w=24u l=0.26u ng=8 ; L=0.26u: 0.64 nA/um off at ff_hot (15 nA against 40);
*                                                         W for < 60 mV droop at 150 uA (~250 ohm at ss_cold)
XMDCP  VSS VDDP VSS VSS sg13_lv_nmos w=10u l=8u ng=2    ; ~1 pF decap: the 2 ns precharge pulse draws mostly
*                                                         on it; VDDP is at VSS in sleep, so no tunnelling there
* VDDP is held at VSS while SLEEP is high (R15), so the periphery's rail sits at a defined level and cannot
* feed the bitlines while the cells' supply descends in the skew bleed. The clamp takes its gate from the pin,
* so it lets go at once when SLEEP falls, ahead of the slow switch; it is weak, so at SLEEP rising it draws
* only ~10 uA against the switch for the ~1 ns that the switch takes to turn off.
XMCLP  VDDP SLEEP VSS VSS sg13_lv_nmos w=0.15u l=1u     ; weak: VDDP (~1.5 pF) to VSS in ~0.2 us
* --- VDDP comparator (common gate), current only while EN is high
XMRD   DB  DB  VDD  VDD sg13_lv_pmos w=1u l=0.5u        ; reference diode; 0.5 um^2 for ~6 mV Vt sigma
XMVS   VUS DB  VDDP VDD sg13_lv_pmos w=6u l=0.5u        ; 6x XMRD: trip 85-125 mV below VDD (90-93%)
XMDBP  DB  EN  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u    ; holds DB at VDD while off
XMRS   DB  EN  RS1  VSS sg13_lv_nmos w=0.15u l=8u       ; diode sink, ~1.3 uA at Vgs=VDD
XMRSW  RS1 EN  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum L in the stack: cuts the long device's leakage
XMVSS  VUS EN  VS1  VSS sg13_lv_nmos w=0.15u l=8u       ; output sink = XMRS (sets the trip)
XMVSW  VS1 EN  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u    ; = XMRSW
XMVR   VUS RSV VSS  VSS sg13_lv_nmos w=0.15u l=0.13u    ; holds VUS at VSS while off and for ~3 ns after EN
*                                                         rises (the sinks' channel charge would kick VUS up)
* RSV = NOT EN, delayed on EN rising only (slow pull-up of QB); fast on EN falling
XMQA_P QA  EN  VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMQA_N QA  EN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
XMQB_P QB  QA  VDD VDD sg13_lv_pmos w=0.15u l=10u       ; long L: ~3 ns rise of QB (the release delay)
XMQB_N QB  QA  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
XMQC_P RSV QB  VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMQC_N RSV QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
* --- short delay after sensing (~2 ns): slow pull-up in the second inverter
XMD1_P VD1 VUS VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMD1_N VD1 VUS VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
XMD2_P VUD VD1 VDD VDD sg13_lv_pmos w=0.15u l=4u        ; long L: slow rise of VUD, the delay; a long PMOS
*                                                         leaks little (0.18 nA/um at L=1u, ff_hot)
XMD2_N VUD VD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
* --- EN = NOR(SLEEP, VUPL): comparator on from SLEEP falling until VDDP is latched up
XMEN_P1 EN1 SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum
XMEN_P2 EN  VUPL EN1 VDD sg13_lv_pmos w=0.15u l=0.18u   ; minimum
XMEN_N1 EN  SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XMEN_N2 EN  VUPL VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum
* --- set latch: VUPL = NOT SLEEP AND (VUD OR VUPL), as VUPL = NOR(SLEEP, NOR(VUD, VUPL))
XMLY_P1 LY1 VUD VDD VDD sg13_lv_pmos w=0.15u l=0.18u    ; minimum
XMLY_P2 LY  VUPL LY1 VDD sg13_lv_pmos w=0.15u l=0.18u   ; minimum
XMLY_N1 LY  VUD VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
XMLY_N2 LY  VUPL VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum
XMLU_P1 LU1 SLEEP VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; 2x: series pair
XMLU_P2 VUPL LY LU1 VDD sg13_lv_pmos w=0.30u l=0.13u    ; 2x
XMLU_N1 VUPL SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ; 2x: clears VUPL in one gate delay when SLEEP rises
XMLU_N2 VUPL LY VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
* --- reset drivers: PRST = NOT VUPL, PRSTB = NOT PRST (about 50 fF each: clamps, SA isolation, FF resets)
XMRP_P PRST VUPL VDD VDD sg13_lv_pmos w=0.60u l=0.18u   ; PRST rises in ~0.3 ns into 50 fF; L for leakage
XMRP_N PRST VUPL VSS VSS sg13_lv_nmos w=0.30u l=0.13u   ; 2x
XMRB_P PRSTB PRST VDD VDD sg13_lv_pmos w=0.60u l=0.18u  ; 4x, L for leakage (off in sleep)
XMRB_N PRSTB PRST VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; 2x: PRSTB falls in ~0.2 ns
.ends cavrix_psw
