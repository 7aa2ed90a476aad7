* cavrix_header: PMOS header from VDD to the array rail VVDD, its slow gate drive and the IBIAS bias leg.
* Ports: VDD (always-on supply), VSS, VVDD (inout, gated array supply), IBIAS (input, bias current sunk by the
*        macro, 1 uA nominal, 2 uA at most), SLEEP, BLEED (inputs, VDD levels), HG (output, header gate, also
*        sensed by cavrix_bleed), NBIAS (output, gate of the bias diode, mirrored here and by cavrix_bleed's sink).
* States: awake (SLEEP=0, BLEED ignored): bias leg on, starved pull-down holds HG at VSS, header on.
*         skew bleed (SLEEP=1, BLEED=0): HG pulled to VDD (header off), bias leg on so NBIAS feeds the skew sink.
*         power-down (SLEEP=1, BLEED=1): HG at VDD, bias leg open, NBIAS held at VSS (no IBIAS current).
* Wake: SLEEP falls, the fast pull-up lets go and the NMOS mirrored from the bias diode pulls HG down at
*       IBIAS/C_HG. C_HG is a PMOS capacitor (gate HG, source, drain and bulk on VDD): in depletion (~20% of its
*       capacitance) until HG is a |Vtp| below VDD, where the header starts to conduct, then in inversion (full),
*       so the dead time is short (80-130 ns to VVDD at 10%) and the VVDD ramp is slow and set by IBIAS and
*       C_HG (~120 ns 10-90% at 1 uA, ~76 ns at 2 uA). From power-down NBIAS first rises from VSS (~15 ns), so
*       HG starts to fall well after cavrix_bleed has released VVDD.
* Budget: wake <= 600 ns at ss_cold, VVDD ramp 10-90% >= 50 ns at ff_hot, VVDD drop < 20 mV while accessing,
*         header off current <= 20 nA at ff_hot with VVDD at 0 (benches/blocks/power_tb.sp: wake_ns, ramp_ns,
*         i_pd_hdr_na).
* Devices: 16 (header, C_HG, pull-up, starved pull-down pair, bias diode, bias switch, NBIAS clamp, 8 in 3 gates).
.subckt cavrix_header VDD VSS VVDD IBIAS SLEEP BLEED HG NBIAS
* --- always-on logic on VDD (minimum devices; PMOS at L=0.18u, a third of the off current of 0.13u at ff_hot)
* PDB = NAND(SLEEP, BLEED): low in power-down only.
XMNA_P1 PDB SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum; off in power-down, L for leakage
XMNA_P2 PDB BLEED VDD VDD sg13_lv_pmos w=0.15u l=0.18u  ; minimum; off in power-down, L for leakage
XMNA_N1 PDB SLEEP NA1 VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum; stack only drives the switch gate
XMNA_N2 NA1 BLEED VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
* PD = NOT PDB: clamps NBIAS in power-down.
XMPD_P PD PDB VDD VDD sg13_lv_pmos w=0.15u l=0.18u      ; minimum; drives one minimum gate
XMPD_N PD PDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u      ; minimum
* SLEEPB = NOT SLEEP: drives the HG pull-up and the starved pull-down's switch.
XMSB_P SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.30u l=0.18u ; 2x: turns the pull-up on within a gate delay
XMSB_N SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum
* --- bias leg: IBIAS -> switch -> diode. Open in power-down, so IBIAS carries no current there.
XMBSW  IBIAS PDB NBIAS VSS sg13_lv_nmos w=0.15u l=0.13u ; NMOS: passes the diode's ~0.3 V with Vgs >= 0.7 V
XMDIO  NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=1u      ; bias diode, ~0.3 V at 1 uA (weak inversion), L=1u
*                                                        for matching and output resistance of its mirrors
XMNBCL NBIAS PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; holds NBIAS at VSS in power-down, no static current
* --- starved inverter on HG: fast PMOS pull-up, NMOS pull-down starved by the mirror from the diode
XMPU   HG SLEEPB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; HG to VDD within ~10 ns of SLEEP rising (C_HG ~0.9 pF)
XMEN   HG SLEEPB NST VSS sg13_lv_nmos w=0.30u l=0.13u  ; switch: drops < 10 mV at 1 uA
XMSTV  NST NBIAS VSS VSS sg13_lv_nmos w=1u l=1u        ; 1:1 mirror of XMDIO: pulls HG down at IBIAS
* --- gate capacitor and header
XMCHG  VDD HG VDD VDD sg13_lv_pmos w=8u l=9u ng=2      ; C_HG ~0.88 pF in inversion (12.2 fF/um^2, 72 um^2);
*                                                        no voltage across its gate in power-down (no tunnelling)
XMHDR  VVDD HG VDD VDD sg13_lv_pmos w=4u l=0.18u ng=4  ; header: 1.3 nA/um off at ff_hot (5 nA against 20 nA);
*                                                        ~1 kohm on at ss_cold, with the VVDD decap a row write
*                                                        (~40 fC) drops VVDD ~15 mV
.ends cavrix_header
