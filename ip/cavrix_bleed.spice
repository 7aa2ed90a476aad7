* cavrix_bleed: discharges the array rail VVDD: strong NMOS in power-down, slow mirrored sink in skew bleed, and
*   the VVDD decap.
* Ports: VDD (always-on supply), VSS, VVDD (inout, gated array supply), SLEEP, BLEED (inputs, VDD levels),
*        HG (input, header gate from cavrix_header, sensed), NBIAS (input, bias diode gate from cavrix_header).
* States: awake (SLEEP=0): strong bleed and sink off (BLEED ignored).
*         skew bleed (SLEEP=1, BLEED=0): slow sink on, mirrored from NBIAS (~30 nA at tt); VVDD descends on the
*         decap, whose PMOS half has its well on VDD in this state only.
*         power-down (SLEEP=1, BLEED=1): strong NMOS on, but only once HG has been sensed within 0.1 V of VDD
*         (break-before-make against the header); it is latched on and the sensing comparator is then switched
*         off, so it draws no static current. It is released in one gate delay when SLEEP or BLEED falls, while
*         NBIAS is still rising from VSS and before HG can start to fall.
* HG sensing: a common-gate comparator. XMRD (diode from VDD) sets DB a Vsg below VDD; XMHS, 2x wider, with its
*         source on HG and gate on DB, outruns its equal sink once HG is within about n*vT*ln(2) plus body effect
*         of VDD: 28 to 68 mV over the five corners and 12 mismatch draws. Both sinks are the same long NMOS, so
*         the trip is set by the width ratio, not by Vt. Its output is held at VSS for ~3 ns after the comparator
*         is enabled, while the sinks' channels form.
* Budget: VVDD < 20 mV within 200 ns of power-down entry; skew descent about 10 mV/us at tt and <= 20 mV/us
*         below 0.3 V at every corner; strong bleed, sensing and latch <= 20 nA at ff_hot in power-down
*         (benches/blocks/power_tb.sp: t_vvdd20_ns, hg_sense_mv, i_pd_bld_na; power_skew_tb.sp: rate_*_mv_us).
*         Not met at ff_hot and fs_hot: there the array's own leakage (~0.75 nA a cell at 0.1-0.3 V, ff_hot)
*         outweighs the sink and sets the descent.
* Devices: 46.
.subckt cavrix_bleed VDD VSS VVDD SLEEP BLEED HG NBIAS
* --- always-on logic on VDD (minimum devices; PMOS at L=0.18u for a third of the off current at ff_hot)
* PDB = NAND(SLEEP, BLEED): low in power-down only.
XMNA_P1 PDB SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum, L for leakage
XMNA_P2 PDB BLEED VDD VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum, L for leakage
XMNA_N1 PDB SLEEP NA1 VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XMNA_N2 NA1 BLEED VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
* EN = NOR(PDB, SBG): the comparator runs only between power-down entry and the latch setting.
XMEN_P1 EN1 PDB VDD VDD sg13_lv_pmos w=0.15u l=0.18u    ; minimum
XMEN_P2 EN  SBG EN1 VDD sg13_lv_pmos w=0.15u l=0.18u    ; minimum
XMEN_N1 EN  PDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
XMEN_N2 EN  SBG VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
* --- HG comparator (common gate), current only while EN is high
XMRD  DB  DB  VDD VDD sg13_lv_pmos w=2u l=0.5u          ; reference diode; 1 um^2 for ~4 mV Vt sigma
XMHS  HGS DB  HG  VDD sg13_lv_pmos w=4u l=0.5u          ; 2x XMRD: trip 28-68 mV below VDD (corners, mismatch)
XMDBP DB  EN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u      ; holds DB at VDD while off, so XMHS sees Vsg <= 0
XMRS  DB  EN  RS1 VSS sg13_lv_nmos w=0.15u l=8u         ; diode sink, ~1.3 uA at Vgs=VDD (long L sets it)
XMRSW RS1 EN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u      ; minimum L in the stack: cuts the long device's
*                                                         off current (RSCE: L=8u leaks ~7x more than 0.13u)
XMHSS HGS EN  HS1 VSS sg13_lv_nmos w=0.15u l=8u         ; output sink, the same as XMRS (sets the trip)
XMHSW HS1 EN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u      ; the same as XMRSW
XMHR  HGS RSH VSS VSS sg13_lv_nmos w=0.15u l=0.13u      ; holds HGS at VSS while off and for ~3 ns after EN
*                                                         rises: the sinks' channel charge, drawn from HGS as
*                                                         EN rises, would otherwise kick HGS up by ~0.6 V and
*                                                         set the latch with HG still low
* RSH = NOT EN, delayed on EN rising only (slow pull-up of QB); fast on EN falling
XMQA_P QA  EN  VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMQA_N QA  EN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
XMQB_P QB  QA  VDD VDD sg13_lv_pmos w=0.15u l=10u       ; long L: ~3 ns rise of QB (the release delay); a long
*                                                         PMOS leaks little and is off in power-down
XMQB_N QB  QA  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum: QB falls at once when EN falls
XMQC_P RSH QB  VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMQC_N RSH QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
* --- set latch: SBG = PD AND (HGS OR SBG), as SBG = NOR(PDB, NOR(HGS, SBG))
XMLX_P1 LX1 HGS VDD VDD sg13_lv_pmos w=0.15u l=0.18u    ; minimum; HGS is a slow analog edge, gate delay is
XMLX_P2 LX  SBG LX1 VDD sg13_lv_pmos w=0.15u l=0.18u    ; of no concern here (ns against 200 ns budget)
XMLX_N1 LX  HGS VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
XMLX_N2 LX  SBG VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
XMSG_P1 SG1 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u    ; 2x: raises the strong bleed gate in a few ns
XMSG_P2 SBG LX  SG1 VDD sg13_lv_pmos w=0.30u l=0.13u    ; 2x
XMSG_N1 SBG PDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum: releases the strong bleed in ~0.1 ns at wake
XMSG_N2 SBG LX  VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
* --- strong bleed: VVDD from VDD to < 20 mV well within 200 ns (about 2.7 pF on VVDD, the PMOS decap shorted)
XMSB  VVDD SBG VSS VSS sg13_lv_nmos w=1u l=0.13u        ; ~1.5 kohm at ss_cold: tau ~4 ns on 2.7 pF; in power-down
*                                                         it carries only the header's off current (Vds ~ 0)
* --- slow skew sink: switch on SLEEP (NBIAS is at VSS in power-down, so the sink is off there anyway)
XMSKS VVDD SLEEP SKN VSS sg13_lv_nmos w=0.15u l=0.13u   ; switch, drops < 1 mV at 30 nA
XMSK  SKN NBIAS VSS VSS sg13_lv_nmos w=0.15u l=20u      ; long-L mirror of the 1u/1u diode: ~30 nA at tt (the
*                                                         long-L kit devices have lower Vt, so the ratio is not
*                                                         W/L); stays saturated down to ~0.1 V of VVDD
* --- VVDD decap, two halves so the capacitance holds over the whole descent (2.4 to 3.7 pF from 0.1 to 0.8 V):
* NMOS in inversion (gate on VVDD): full above ~0.3 V (decoupling while awake, upper descent), ~20% at 0.1 V.
XMDC  VSS VVDD VSS VSS sg13_lv_nmos w=20u l=8u ng=4     ; ~2 pF (160 um^2): with the array ~2.7 pF at VVDD=VDD, so a
*                                                         row write (~40 fC) drops VVDD < 20 mV; tunnels only awake
* PMOS in inversion, gate on VVDD, source, drain and well on VCW: VCW = VDD in skew bleed, so it is strongly
* inverted (full, ~1.45 pF) whenever VVDD is below ~0.8 V, where the NMOS half fades; VCW is shorted to VVDD
* otherwise, so in awake and power-down it has no voltage across its oxide (no tunnelling, 0.41 nA/um^2 at ff_hot
* with VDD across) and adds no capacitance to the wake ramp.
XMDCP VCW VVDD VCW VCW sg13_lv_pmos w=15u l=8u ng=3     ; ~1.45 pF (120 um^2): with XMDC, the array and ~30 nA
*                                                         of sink, 8 to 13 mV/us at tt from 0.6 V down to 0.1 V
* SK = SLEEP AND NOT BLEED (skew bleed), SKB = NOT SK
XMSL_P SLB SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.18u   ; minimum
XMSL_N SLB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum
XMSK_P1 SK1 SLB VDD VDD sg13_lv_pmos w=0.15u l=0.18u    ; minimum, SK = NOR(SLB, BLEED)
XMSK_P2 SK  BLEED SK1 VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum
XMSK_N1 SK  SLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum
XMSK_N2 SK  BLEED VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XMSKB_P SKB SK VDD VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum
XMSKB_N SKB SK VSS VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum
* VCW switches: VDD in skew bleed (supplies only the decap's tunnelling, nA); VVDD otherwise (transmission gate:
* the NMOS passes VVDD near VSS in power-down and early in the wake, the PMOS near VDD)
XMCWP VCW SKB VDD  VDD sg13_lv_pmos w=0.15u l=0.18u     ; minimum; L for leakage into VVDD in power-down
XMCWN VCW SKB VVDD VSS sg13_lv_nmos w=0.30u l=0.13u     ; shorts the decap at skew exit: tau = R*C ~ 10 ns, and
XMCWT VCW SK  VVDD VDD sg13_lv_pmos w=0.30u l=0.13u     ; the decap's own charge cancels, so VVDD barely moves
.ends cavrix_bleed
