*==========================================================================
* cavrix_timing.spice   input capture, clock gates and phase signals
*==========================================================================
.subckt cavrix_timing CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRSTB
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN PREB WEN SAE VDDP VSS

*--------------------------------------------------------------------------
* Clock gates (R12)
*--------------------------------------------------------------------------
* The root gate also runs in the cycle after an access, so that the held RE
* and WE return to 0. Its latch is reset by PRSTB: nothing is clocked in reset,
* or after it with CLK stopped low.
XEN_RW  ENRW   RE     WE     REQ    WEQ  VDDP  VSS  sg13g2_or4_1    ; access now or held
XLT_RW  ENLRW  ENRW   CLK    PRSTB       VDDP  VSS  sg13g2_dlhrq_1  ; enable, held through low phase
XCG_RW  GCKRW  CLK    ENLRW              VDDP  VSS  sg13g2_nor2b_2  ; one stage from CLK; _2 for fanout
XEN_A   ENA    RE     WE                 VDDP  VSS  sg13g2_or2_1    ; access this cycle
XCG_A   GCKA   GCKRW  ENA                VDDP  VSS  sg13g2_lgcp_1   ; address and phase clock

*--------------------------------------------------------------------------
* Control and address flip-flops
*--------------------------------------------------------------------------
* Posedge flip-flops on the gated inverted clock (the kit has no negedge
* flip-flop), held a whole cycle: SAE after the next rise still sees the held
* RE (R5), and a new address cannot reach a wordline early.
XFF_RE  REQ  GCKRW  RE  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1  ; held RE
XFF_WE  WEQ  GCKRW  WE  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1  ; held WE
XFF_A0  AQ0  GCKA   A0  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1
XFF_A1  AQ1  GCKA   A1  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1
XFF_A2  AQ2  GCKA   A2  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1
XFF_A3  AQ3  GCKA   A3  PRSTB  VDDP  VSS  sg13g2_dfrbpq_1

*--------------------------------------------------------------------------
* Data latches
*--------------------------------------------------------------------------
* D acts only through WEN, high only in a write's low phase, so a latch that
* closes shortly after the fall is enough. Its gate GCKDB is open from the
* fall until GCKA has risen, only with WE high at the fall. That window lies
* inside the 1 ns hold, so the gate cannot glitch, and it closes before WEN
* rises (0.69 against 1.56 ns after the fall at ss_cold). Reads, idle cycles
* and the cycle after a write leave the latches closed (R12). D must stay
* 0.5 ns after the fall at ss_cold.
XWINDOW_ENABLE  WINDOWB  GCKA     WE     ENLRW  VDDP  VSS  sg13g2_nand3b_1  ; write, until GCKA; none in reset
XWINDOW_OPEN    WINDOW   WINDOWB  CLK           VDDP  VSS  sg13g2_nor2_2    ; _2: opens 0.2 ns after the fall, _1 0.3
XWINDOW_DRIVE   GCKDB    WINDOW                 VDDP  VSS  sg13g2_inv_4     ; 16 latch gates: 0.13 ns edges
* Reset holds DQ at 0 until the first write
XLT_D0          DQ0      D0       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D1          DQ1      D1       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D2          DQ2      D2       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D3          DQ3      D3       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D4          DQ4      D4       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D5          DQ5      D5       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D6          DQ6      D6       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D7          DQ7      D7       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D8          DQ8      D8       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D9          DQ9      D9       GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D10         DQ10     D10      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D11         DQ11     D11      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D12         DQ12     D12      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D13         DQ13     D13      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D14         DQ14     D14      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1
XLT_D15         DQ15     D15      GCKDB  PRSTB  VDDP  VSS  sg13g2_dllrq_1

*--------------------------------------------------------------------------
* WLEN and WEN
*--------------------------------------------------------------------------
XDL_WL  GCKA1  GCKA         VDDP  VSS  sg13g2_dlygate4sd3_1  ; decode wait; sd2 uses up the margin
XWLEN   WLEN   CLK   GCKA1  VDDP  VSS  sg13g2_nor2b_2        ; falls one stage after the rise; _2 for 16 nand3
XAN_WE  WEN    WEQ   WLEN   VDDP  VSS  sg13g2_and2_2         ; write phase; _2 for 16 write drivers

*--------------------------------------------------------------------------
* SAE
*--------------------------------------------------------------------------
* SAE rises one sd2 after the next rise, once the wordline is below 10%, and
* falls at the following fall, where GCKRW still runs because REQ is 1: a
* read followed by an idle cycle keeps its full SAE (R5).
XDL_SA  GCKRW1  GCKRW          VDDP  VSS  sg13g2_dlygate4sd2_1  ; wait for wordline fall
XNR_SA  SAW     GCKRW  GCKRW1  VDDP  VSS  sg13g2_nor2_1         ; clocked high phase
XAN_SA  SAE     REQ    SAW     VDDP  VSS  sg13g2_and2_2         ; after a read; _2 for 16 sense amplifiers

*--------------------------------------------------------------------------
* PREB
*--------------------------------------------------------------------------
* PREB = GCKA OR GCKA delayed by five cells (one shared with WLEN): high
* from the capturing fall until at least 1 ns after SAE rises.
XDL_P2   GCKA2  GCKA1         VDDP  VSS  sg13g2_dlygate4sd3_1  ; precharge hold-off, 2 of 5
XDL_P3   GCKA3  GCKA2         VDDP  VSS  sg13g2_dlygate4sd3_1  ; precharge hold-off, 3 of 5
XDL_P4   GCKA4  GCKA3         VDDP  VSS  sg13g2_dlygate4sd3_1  ; precharge hold-off, 4 of 5
XDL_P5   GCKA5  GCKA4         VDDP  VSS  sg13g2_dlygate4sd3_1  ; 5 of 5: one fewer leaves 1.2 ns at ff_hot
XNR_PR   PREN   GCKA   GCKA5  VDDP  VSS  sg13g2_nor2_1         ; stretched access window
XDRV_PR  PREB   PREN          VDDP  VSS  sg13g2_inv_4          ; 16 columns' precharge gates
.ends cavrix_timing
