* cavrix_decoder: row decoder of the Cavrix macro: 2+2 predecode, 16 AND gates enabled by WLEN, 16 wordline
*                 drivers, and a reset clamp on each wordline.
* Ports: AQ0..AQ3 (inputs, captured row address from cavrix_timing, VDDP levels), WLEN (input, wordline
*        enable, high from the settled decode after a captured access until the next CLK rise), PRST (input,
*        always-on reset at VDD levels, high in sleep and reset), WL0..WL15 (outputs, wordlines, each 32
*        pass-gate gates of 0.15/0.13 plus about 6 fF of wire), VDDP (gated periphery rail), VSS.
* Operation: AQ changes only shortly after a capturing CLK fall, while WLEN is low; WLEN rises after the
*        predecode has settled, so only the addressed wordline rises; at the next CLK rise WLEN falls and the
*        wordline with it. In sleep and reset VDDP may be off: the clamps, gated by PRST from VDD, hold every
*        wordline at VSS so that no cell is opened to its bitlines while the array wakes.
* Budget: WL high within 2 ns of the CLK fall at ss_cold; no glitch above 10% of VDD on an unaddressed
*        wordline at any corner (including an address change between two accesses); the addressed wordline
*        low within about 0.3 ns of the CLK rise (benches/blocks/timing_tb.sp: wl_rise_ns, wl_fall_ns,
*        glitch_max_mv).
* Devices: 168 in sg13g2_stdcell cells (4 inv_1, 8 nor2_1, 16 nand3_1, 16 inv_2) + 16 clamp NMOS = 184.
.subckt cavrix_decoder AQ0 AQ1 AQ2 AQ3 WLEN PRST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VSS
* Complements of the address. The flip-flops (dfrbpq_1) give Q only; inv_1 is enough for two nor2 inputs.
XINV_A0 AN0 AQ0 VDDP VSS sg13g2_inv_1  ; complement of AQ0, fanout 2 nor2 inputs
XINV_A1 AN1 AQ1 VDDP VSS sg13g2_inv_1  ; complement of AQ1, fanout 2 nor2 inputs
XINV_A2 AN2 AQ2 VDDP VSS sg13g2_inv_1  ; complement of AQ2, fanout 2 nor2 inputs
XINV_A3 AN3 AQ3 VDDP VSS sg13g2_inv_1  ; complement of AQ3, fanout 2 nor2 inputs
* Predecode, low pair: PL<j> high when AQ1 AQ0 = j. NOR of complements is the AND of the true values; nor2_1
* drives 4 nand3 inputs (about 10 fF) in well under the margin that WLEN leaves (settled before WLEN rises).
XPL0 PL0 AQ0 AQ1 VDDP VSS sg13g2_nor2_1  ; row mod 4 = 0: /A0 & /A1
XPL1 PL1 AN0 AQ1 VDDP VSS sg13g2_nor2_1  ; row mod 4 = 1:  A0 & /A1
XPL2 PL2 AQ0 AN1 VDDP VSS sg13g2_nor2_1  ; row mod 4 = 2: /A0 &  A1
XPL3 PL3 AN0 AN1 VDDP VSS sg13g2_nor2_1  ; row mod 4 = 3:  A0 &  A1
* Predecode, high pair: PH<k> high when AQ3 AQ2 = k.
XPH0 PH0 AQ2 AQ3 VDDP VSS sg13g2_nor2_1  ; row div 4 = 0: /A2 & /A3
XPH1 PH1 AN2 AQ3 VDDP VSS sg13g2_nor2_1  ; row div 4 = 1:  A2 & /A3
XPH2 PH2 AQ2 AN3 VDDP VSS sg13g2_nor2_1  ; row div 4 = 2: /A2 &  A3
XPH3 PH3 AN2 AN3 VDDP VSS sg13g2_nor2_1  ; row div 4 = 3:  A2 &  A3
* Row gates: WLB<r> = NAND(WLEN, PL<r mod 4>, PH<r div 4>). WLEN, the last input to arrive and the first to
* leave, sits on input A, the NMOS next to the output, so its edges do not wait on the stack's inner nodes.
* Row drivers: inv_2 (1.48/2.24 um). From WLEN through nand3_1 and the driver to a wordline of 32 pass gates
* and 6 fF, at ss_cold: fall to 10% in 0.17 ns with inv_2, 0.21 ns with inv_1, 0.19 ns with inv_4 (its
* input loads the nand3); the 10% point is what SAE waits for, inside the 0.3 ns after the rise.
XND0  WLB0  WLEN PL0 PH0 VDDP VSS sg13g2_nand3_1  ; row 0 gate, WLEN on the fast input
XDRV0  WL0  WLB0  VDDP VSS sg13g2_inv_2  ; row 0 driver, 32 pass gates + wire
XND1  WLB1  WLEN PL1 PH0 VDDP VSS sg13g2_nand3_1  ; row 1 gate, WLEN on the fast input
XDRV1  WL1  WLB1  VDDP VSS sg13g2_inv_2  ; row 1 driver, 32 pass gates + wire
XND2  WLB2  WLEN PL2 PH0 VDDP VSS sg13g2_nand3_1  ; row 2 gate, WLEN on the fast input
XDRV2  WL2  WLB2  VDDP VSS sg13g2_inv_2  ; row 2 driver, 32 pass gates + wire
XND3  WLB3  WLEN PL3 PH0 VDDP VSS sg13g2_nand3_1  ; row 3 gate, WLEN on the fast input
XDRV3  WL3  WLB3  VDDP VSS sg13g2_inv_2  ; row 3 driver, 32 pass gates + wire
XND4  WLB4  WLEN PL0 PH1 VDDP VSS sg13g2_nand3_1  ; row 4 gate, WLEN on the fast input
XDRV4  WL4  WLB4  VDDP VSS sg13g2_inv_2  ; row 4 driver, 32 pass gates + wire
XND5  WLB5  WLEN PL1 PH1 VDDP VSS sg13g2_nand3_1  ; row 5 gate, WLEN on the fast input
XDRV5  WL5  WLB5  VDDP VSS sg13g2_inv_2  ; row 5 driver, 32 pass gates + wire
XND6  WLB6  WLEN PL2 PH1 VDDP VSS sg13g2_nand3_1  ; row 6 gate, WLEN on the fast input
XDRV6  WL6  WLB6  VDDP VSS sg13g2_inv_2  ; row 6 driver, 32 pass gates + wire
XND7  WLB7  WLEN PL3 PH1 VDDP VSS sg13g2_nand3_1  ; row 7 gate, WLEN on the fast input
XDRV7  WL7  WLB7  VDDP VSS sg13g2_inv_2  ; row 7 driver, 32 pass gates + wire
XND8  WLB8  WLEN PL0 PH2 VDDP VSS sg13g2_nand3_1  ; row 8 gate, WLEN on the fast input
XDRV8  WL8  WLB8  VDDP VSS sg13g2_inv_2  ; row 8 driver, 32 pass gates + wire
XND9  WLB9  WLEN PL1 PH2 VDDP VSS sg13g2_nand3_1  ; row 9 gate, WLEN on the fast input
XDRV9  WL9  WLB9  VDDP VSS sg13g2_inv_2  ; row 9 driver, 32 pass gates + wire
XND10 WLB10 WLEN PL2 PH2 VDDP VSS sg13g2_nand3_1  ; row 10 gate, WLEN on the fast input
XDRV10 WL10 WLB10 VDDP VSS sg13g2_inv_2  ; row 10 driver, 32 pass gates + wire
XND11 WLB11 WLEN PL3 PH2 VDDP VSS sg13g2_nand3_1  ; row 11 gate, WLEN on the fast input
XDRV11 WL11 WLB11 VDDP VSS sg13g2_inv_2  ; row 11 driver, 32 pass gates + wire
XND12 WLB12 WLEN PL0 PH3 VDDP VSS sg13g2_nand3_1  ; row 12 gate, WLEN on the fast input
XDRV12 WL12 WLB12 VDDP VSS sg13g2_inv_2  ; row 12 driver, 32 pass gates + wire
XND13 WLB13 WLEN PL1 PH3 VDDP VSS sg13g2_nand3_1  ; row 13 gate, WLEN on the fast input
XDRV13 WL13 WLB13 VDDP VSS sg13g2_inv_2  ; row 13 driver, 32 pass gates + wire
XND14 WLB14 WLEN PL2 PH3 VDDP VSS sg13g2_nand3_1  ; row 14 gate, WLEN on the fast input
XDRV14 WL14 WLB14 VDDP VSS sg13g2_inv_2  ; row 14 driver, 32 pass gates + wire
XND15 WLB15 WLEN PL3 PH3 VDDP VSS sg13g2_nand3_1  ; row 15 gate, WLEN on the fast input
XDRV15 WL15 WLB15 VDDP VSS sg13g2_inv_2  ; row 15 driver, 32 pass gates + wire
* Wordline clamps: gate on PRST (VDD domain), so they hold the wordlines at VSS when VDDP and the drivers are
* off. Minimum size: a wordline at rest needs no strength, a larger clamp only adds load and junction area;
* in reset the driver is already low (WLEN is low), so the clamp never fights it.
XMCL0  WL0  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL1  WL1  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL2  WL2  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL3  WL3  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL4  WL4  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL5  WL5  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL6  WL6  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL7  WL7  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL8  WL8  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL9  WL9  PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL10 WL10 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL11 WL11 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL12 WL12 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL13 WL13 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL14 WL14 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
XMCL15 WL15 PRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; clamp, minimum: holds a resting wordline
.ends cavrix_decoder
