* cavrix_bitcell: one 6T SRAM cell whose power-up value is the fingerprint bit.
* Ports: BL, BLB (inout, bitline pair; BL carries the value of node Q), WL (input, wordline, high = access),
*        VVDD (gated array supply), VSS.
* Inner nodes Q and QB are probed by the benches as v(x...xrRcC.q) and v(x...xrRcC.qb).
* States: awake (VVDD at VDD, holds or is read and written), skew bleed (VVDD descends slowly, a cell whose
*         mismatch opposes its written value falls to its own value below its retention voltage),
*         power-down (VVDD at VSS, both nodes discharged).
* Budget: read stable and writable at fs_hot and sf_cold with 3-sigma mismatch; start-up offset sigma >= 10x
*         the noise sigma (architecture, Blocks). Shown by benches/startup.sp (rw_errors, read_errors).
* The two halves are mirror images: each device has its partner with the same size, named _L / _R.
* Pull-up wells sit on VVDD (b = VVDD) so that the cell's PMOS see the supply that powers them.
.subckt cavrix_bitcell BL BLB WL VVDD VSS
* Pull-downs: 0.30/0.13, twice the pass gate, so beta = 2 keeps a read from raising the low node to the other
* inverter's trip point (read stability at fs_hot); minimum L for the largest Vt mismatch per area (fingerprint).
XMPD_L Q  QB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; beta 2 against MPG_L: read-stable at fs_hot
XMPD_R QB Q  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of MPD_L
* Pull-ups: minimum size, so a pass gate on a bitline at VSS overpowers them (write at sf_cold), and their
* 16 mV Vt sigma adds to the start-up offset.
XMPU_L Q  QB VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u  ; weaker than MPG_L by mobility: writable at sf_cold
XMPU_R QB Q  VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u  ; mirror of MPU_L
* Pass gates: minimum size, the weakest NMOS of the cell (read stability), still 2-3x the pull-up (write).
XMPG_L BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.13u  ; pass gate of Q
XMPG_R BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u  ; mirror of MPG_L
.ends cavrix_bitcell
