*==========================================================================
* cavrix_decoder.spice   row predecode, wordline drivers and clamps
*==========================================================================
.subckt cavrix_decoder AQ0 AQ1 AQ2 AQ3 WLEN CLRB WLCL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VSS

*--------------------------------------------------------------------------
* Address complements
*--------------------------------------------------------------------------
* The flip-flops give Q only
XINV_A0  AN0  AQ0  VDDP  VSS  sg13g2_inv_1  ; fanout 2 nor2 inputs
XINV_A1  AN1  AQ1  VDDP  VSS  sg13g2_inv_1  ; fanout 2 nor2 inputs
XINV_A2  AN2  AQ2  VDDP  VSS  sg13g2_inv_1  ; fanout 2 nor2 inputs
XINV_A3  AN3  AQ3  VDDP  VSS  sg13g2_inv_1  ; fanout 2 nor2 inputs

*--------------------------------------------------------------------------
* Predecode
*--------------------------------------------------------------------------
* NOR of complements: PL<j> high when AQ1 AQ0 = j, PH<k> when AQ3 AQ2 = k.
* nor2_1 drives 4 nand3 inputs, about 10 fF, settled before WLEN rises.
XPL0  PL0  AQ0  AQ1  VDDP  VSS  sg13g2_nor2_1  ; rows 0, 4, 8, 12
XPL1  PL1  AN0  AQ1  VDDP  VSS  sg13g2_nor2_1  ; rows 1, 5, 9, 13
XPL2  PL2  AQ0  AN1  VDDP  VSS  sg13g2_nor2_1  ; rows 2, 6, 10, 14
XPL3  PL3  AN0  AN1  VDDP  VSS  sg13g2_nor2_1  ; rows 3, 7, 11, 15
XPH0  PH0  AQ2  AQ3  VDDP  VSS  sg13g2_nor2_1  ; rows 0 to 3
XPH1  PH1  AN2  AQ3  VDDP  VSS  sg13g2_nor2_1  ; rows 4 to 7
XPH2  PH2  AQ2  AN3  VDDP  VSS  sg13g2_nor2_1  ; rows 8 to 11
XPH3  PH3  AN2  AN3  VDDP  VSS  sg13g2_nor2_1  ; rows 12 to 15

*--------------------------------------------------------------------------
* Row gates and wordline drivers
*--------------------------------------------------------------------------
* WLB<r> = NAND(WLEN, PL<r mod 4>, PH<r div 4>). WLEN, the last input to
* arrive and the first to leave, sits on input A, next to the output.
* WL<r> = NAND(WLB<r>, CLRB): CLRB low raises every wordline for the flash
* clear. It sits on input B, at the bottom of the stack; WLB on A, next to
* the output. The nand2_2 has the pull-up of the former inv_2 and the
* pull-down of an inv_1, which was 0.04 ns slower at ss_cold.
XND0    WLB0   WLEN   PL0  PH0  VDDP  VSS  sg13g2_nand3_1
XDRV0   WL0    WLB0   CLRB             VDDP  VSS  sg13g2_nand2_2
XND1    WLB1   WLEN   PL1  PH0  VDDP  VSS  sg13g2_nand3_1
XDRV1   WL1    WLB1   CLRB             VDDP  VSS  sg13g2_nand2_2
XND2    WLB2   WLEN   PL2  PH0  VDDP  VSS  sg13g2_nand3_1
XDRV2   WL2    WLB2   CLRB             VDDP  VSS  sg13g2_nand2_2
XND3    WLB3   WLEN   PL3  PH0  VDDP  VSS  sg13g2_nand3_1
XDRV3   WL3    WLB3   CLRB             VDDP  VSS  sg13g2_nand2_2
XND4    WLB4   WLEN   PL0  PH1  VDDP  VSS  sg13g2_nand3_1
XDRV4   WL4    WLB4   CLRB             VDDP  VSS  sg13g2_nand2_2
XND5    WLB5   WLEN   PL1  PH1  VDDP  VSS  sg13g2_nand3_1
XDRV5   WL5    WLB5   CLRB             VDDP  VSS  sg13g2_nand2_2
XND6    WLB6   WLEN   PL2  PH1  VDDP  VSS  sg13g2_nand3_1
XDRV6   WL6    WLB6   CLRB             VDDP  VSS  sg13g2_nand2_2
XND7    WLB7   WLEN   PL3  PH1  VDDP  VSS  sg13g2_nand3_1
XDRV7   WL7    WLB7   CLRB             VDDP  VSS  sg13g2_nand2_2
XND8    WLB8   WLEN   PL0  PH2  VDDP  VSS  sg13g2_nand3_1
XDRV8   WL8    WLB8   CLRB             VDDP  VSS  sg13g2_nand2_2
XND9    WLB9   WLEN   PL1  PH2  VDDP  VSS  sg13g2_nand3_1
XDRV9   WL9    WLB9   CLRB             VDDP  VSS  sg13g2_nand2_2
XND10   WLB10  WLEN   PL2  PH2  VDDP  VSS  sg13g2_nand3_1
XDRV10  WL10   WLB10  CLRB             VDDP  VSS  sg13g2_nand2_2
XND11   WLB11  WLEN   PL3  PH2  VDDP  VSS  sg13g2_nand3_1
XDRV11  WL11   WLB11  CLRB             VDDP  VSS  sg13g2_nand2_2
XND12   WLB12  WLEN   PL0  PH3  VDDP  VSS  sg13g2_nand3_1
XDRV12  WL12   WLB12  CLRB             VDDP  VSS  sg13g2_nand2_2
XND13   WLB13  WLEN   PL1  PH3  VDDP  VSS  sg13g2_nand3_1
XDRV13  WL13   WLB13  CLRB             VDDP  VSS  sg13g2_nand2_2
XND14   WLB14  WLEN   PL2  PH3  VDDP  VSS  sg13g2_nand3_1
XDRV14  WL14   WLB14  CLRB             VDDP  VSS  sg13g2_nand2_2
XND15   WLB15  WLEN   PL3  PH3  VDDP  VSS  sg13g2_nand3_1
XDRV15  WL15   WLB15  CLRB             VDDP  VSS  sg13g2_nand2_2

*--------------------------------------------------------------------------
* Wordline clamps
*--------------------------------------------------------------------------
* Gated from VDD by WLCL (PRST high, no clear), they hold the wordlines at
* VSS while VDDP and the drivers are off. Minimum size: in reset the driver
* is already low.
XMCL0   WL0   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL1   WL1   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL2   WL2   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL3   WL3   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL4   WL4   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL5   WL5   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL6   WL6   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL7   WL7   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL8   WL8   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL9   WL9   WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL10  WL10  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL11  WL11  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL12  WL12  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL13  WL13  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL14  WL14  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMCL15  WL15  WLCL  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
.ends cavrix_decoder
