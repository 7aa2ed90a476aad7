* cavrix_timing: input capture, clock gating and the phase signals (WLEN, WEN, SAE, PREB) of the Cavrix macro.
* Ports: CLK (input, 50 MHz, a cycle starts at a rise; may stop low), RE, WE (inputs, read or write this cycle),
*        A0..A3 (row address), D0..D15 (write data), PRSTB (input, always-on reset at VDD levels, low in sleep
*        and reset), AQ0..AQ3, DQ0..DQ15 (outputs, captured address and data), WLEN (output, wordline enable),
*        PREB (output, low = precharge), WEN (output, high = write), SAE (output, high = sense), VDDP, VSS.
* Capture: RE, WE, A, D change after a CLK rise and are captured at the CLK fall (setup 2 ns, hold 1 ns) in
*        posedge flip-flops with reset (the kit has no negedge flip-flop) on gated copies of the inverted clock,
*        and held a whole cycle (R5), so SAE after the next rise still sees the held RE.
* Clock gating (R12): three gates, each an enable latch and an AND; each latch is open while CLK is high
*        and closes at the fall, so the enable is sampled at the fall and held through the low phase:
*        GCK_RW = /CLK & (RE | WE | REQ | WEQ)  (dlhrq_1 latch on CLK, reset by PRSTB, and nor2b_2) clocks
*                 the RE and WE flip-flops on access cycles and the one cycle after, so the held RE and WE
*                 return to 0;
*        GCK_A  = GCK_RW & (RE | WE)  (lgcp_1 under GCK_RW) clocks the address flip-flops on access cycles;
*        GCK_D  = GCK_RW & WE         (lgcp_1 under GCK_RW) clocks the data flip-flops on write cycles only.
*        A cycle with neither RE nor WE (and no access before it) toggles only the clock inverters inside the
*        first latch (about 15 fJ at tt). The first latch is reset by PRSTB, so nothing is clocked in reset
*        or when reset ends with CLK stopped low, whatever the latch held at power-up.
* Phases, for an access captured at a fall (times from the CLK pin at tt, ss_cold in benches/blocks/timing_tb.sp):
*        WLEN = /CLK & dly(GCK_A): rises one dlygate4sd3_1 after GCK_A, which also clocks the address, so it
*               waits for clock-to-Q and predecode (0.18 to 0.20 ns to spare over the corners, see
*               decode_margin_ns); the wordline is at 90% 1.65 ns after the fall at ss_cold; WLEN falls one
*               stage after the next rise (0.07 ns at tt, 0.11 ns at ss_cold), the wordline 0.30 ns after it;
*        WEN  = WEQ & WLEN: high with WLEN in a write cycle's low phase;
*        SAE  = REQ & /GCK_RW & /dly(GCK_RW): rises a dlygate4sd2_1 after the next rise, once the wordline is
*               down (0.46 ns after the rise at tt, 0.71 ns at ss_cold), falls at the following fall (GCK_RW
*               is enabled there because REQ = 1), so a read followed by an idle cycle keeps its full SAE (R5);
*        PREB = GCK_A | dly5(GCK_A): high from the capturing fall (0.49 ns or more before the wordline rises)
*               until five delay cells after the next rise, 1.47 ns after SAE has risen at ff_hot (2.3 ns at
*               ss_cold, leaving 6.9 ns of precharge before the next fall); low (precharge) at all other times
*               and in reset (GCK_A is 0).
* Capture margins at ss_cold: the address and data flip-flops are clocked 0.51 ns after the CLK fall, and
*        dfrbpq_1 needs 0.04 ns of hold and 0.1 ns of setup there, so inputs must be steady from 0.41 to
*        0.55 ns after the fall: 0.45 ns of the 1 ns hold and 2.4 ns beyond the 2 ns setup are spare.
* Budget: setup 2 ns, hold 1 ns; clocks only on access cycles and the one after; SAE rises after the
*        wordline has fallen; PREB high until >= 1 ns after SAE rises; WLEN falls at the rise
*        (benches/blocks/timing_tb.sp: capture_errors, idle_clock_edges, sae_after_wl_ns, preb_after_sae_ns).
* Devices, all in sg13g2_stdcell cells: 22 dfrbpq_1 (704), dlhrq_1 (20), 2 lgcp_1 (40), 5 dlygate4sd3_1 and
*        1 dlygate4sd2_1 (48), 2 nor2b_2, or4_1, or2_1, 2 and2_2, 2 nor2_1, inv_4 (50): 862 MOS.
.subckt cavrix_timing CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRSTB
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN PREB WEN SAE VDDP VSS
*
* Clock root and gates
XEN_RW   ENRW RE WE REQ WEQ VDDP VSS sg13g2_or4_1  ; enable of the RE/WE gate: this cycle's access or the held one (return to 0)
XLT_RW   ENLRW ENRW CLK PRSTB VDDP VSS sg13g2_dlhrq_1  ; enable latch, open while CLK is high, closed through the low phase; reset to 0, so nothing is clocked in reset or after it with CLK stopped
XCG_RW   GCKRW CLK ENLRW VDDP VSS sg13g2_nor2b_2  ; /CLK & enable: one stage from CLK, so wordline and SAE paths start early; _2 for 2 flip-flops, 2 gates, SAE logic
XEN_A    ENA RE WE VDDP VSS sg13g2_or2_1  ; enable of the address gate: an access this cycle
XCG_A    GCKA GCKRW ENA VDDP VSS sg13g2_lgcp_1  ; second gate under GCK_RW: its clock nodes idle when GCK_RW does; 4 flip-flops + delay chain
XCG_D    GCKD GCKRW WE VDDP VSS sg13g2_lgcp_1  ; second gate: the 16 data flip-flops only on writes (saves their clock on reads)
*
* Input flip-flops: dfrbpq_1, the smallest kit flip-flop with reset (32 MOS); reset by PRSTB.
XFF_RE REQ GCKRW RE PRSTB VDDP VSS sg13g2_dfrbpq_1  ; held RE: SAE after the next rise, gate enable
XFF_WE WEQ GCKRW WE PRSTB VDDP VSS sg13g2_dfrbpq_1  ; held WE: WEN, gate enable
XFF_A0 AQ0 GCKA A0 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; address bit 0, drives 1 inv + 2 nor2 of the decoder
XFF_A1 AQ1 GCKA A1 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; address bit 1
XFF_A2 AQ2 GCKA A2 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; address bit 2
XFF_A3 AQ3 GCKA A3 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; address bit 3
XFF_D0  DQ0  GCKD D0  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 0, drives one column's write driver
XFF_D1  DQ1  GCKD D1  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 1
XFF_D2  DQ2  GCKD D2  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 2
XFF_D3  DQ3  GCKD D3  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 3
XFF_D4  DQ4  GCKD D4  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 4
XFF_D5  DQ5  GCKD D5  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 5
XFF_D6  DQ6  GCKD D6  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 6
XFF_D7  DQ7  GCKD D7  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 7
XFF_D8  DQ8  GCKD D8  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 8
XFF_D9  DQ9  GCKD D9  PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 9
XFF_D10 DQ10 GCKD D10 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 10
XFF_D11 DQ11 GCKD D11 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 11
XFF_D12 DQ12 GCKD D12 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 12
XFF_D13 DQ13 GCKD D13 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 13
XFF_D14 DQ14 GCKD D14 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 14
XFF_D15 DQ15 GCKD D15 PRSTB VDDP VSS sg13g2_dfrbpq_1  ; data bit 15
*
* WLEN and WEN
XDL_WL  GCKA1 GCKA VDDP VSS sg13g2_dlygate4sd3_1  ; 0.35 ns at tt: clock-to-Q of the address flip-flops and the predecode, which start from GCK_A too, plus 0.18 ns or more at every corner; sd2, 0.18 ns shorter, would use all of it
XWLEN   WLEN CLK GCKA1 VDDP VSS sg13g2_nor2b_2  ; /CLK & delayed GCK_A: rises after the decode, falls one stage after the CLK rise; _2 for 16 nand3 inputs
XAN_WE  WEN WEQ WLEN VDDP VSS sg13g2_and2_2  ; write phase with the wordline; _2 for 16 write drivers
*
* SAE
XDL_SA  GCKRW1 GCKRW VDDP VSS sg13g2_dlygate4sd2_1  ; 0.17 ns at tt: SAE starts after the wordline is below 10%, 0.13 ns later at ff_hot, 0.18 ns at tt (three stages: WLEN, nand3, driver)
XNR_SA  SAW GCKRW GCKRW1 VDDP VSS sg13g2_nor2_1  ; high phase of a clocked cycle, from the delayed rise to the fall
XAN_SA  SAE REQ SAW VDDP VSS sg13g2_and2_2  ; only after a captured read; _2 for 16 sense amplifiers
*
* PREB: stretch GCK_A by five delay cells (one shared with WLEN) past the rise
XDL_P2  GCKA2 GCKA1 VDDP VSS sg13g2_dlygate4sd3_1  ; precharge hold-off, 2nd of 5
XDL_P3  GCKA3 GCKA2 VDDP VSS sg13g2_dlygate4sd3_1  ; precharge hold-off, 3rd of 5
XDL_P4  GCKA4 GCKA3 VDDP VSS sg13g2_dlygate4sd3_1  ; precharge hold-off, 4th of 5
XDL_P5  GCKA5 GCKA4 VDDP VSS sg13g2_dlygate4sd3_1  ; precharge hold-off, 5th of 5: 1.47 ns after SAE at ff_hot; one cell less would leave about 1.2 ns
XNR_PR  PREN GCKA GCKA5 VDDP VSS sg13g2_nor2_1  ; low from the capturing fall until the stretched end
XDRV_PR PREB PREN VDDP VSS sg13g2_inv_4  ; drives 16 columns' precharge and equaliser gates
.ends cavrix_timing
