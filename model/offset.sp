Cavrix model: start-up offsets
*==========================================================================
* offset.sp   start-up offset of every cell by DC bisection
*==========================================================================
.include @HEADER@
.include @NETLIST@

*--------------------------------------------------------------------------
* Array
*--------------------------------------------------------------------------
* The first instance, so that each cell draws the mismatch of the macro's
* array. Wordlines at VSS and bitlines at the supply, as during the wake.
XARR vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vvdd vvddr 0 cavrix_array

*--------------------------------------------------------------------------
* Supplies
*--------------------------------------------------------------------------
VVVDD  vvdd   0     0.4
VSPLIT vvddr  vvdd  0     ; the split VVDDR - VVDD of a tilted wake (architecture, section 8, step 2)
VBL    vbl    0     1.2

*--------------------------------------------------------------------------
* Bisection sources, q to qb, and charging sinks
*--------------------------------------------------------------------------
.include sources.inc

*--------------------------------------------------------------------------
* Bisection
*--------------------------------------------------------------------------
.control
.include offset_control.inc
.endc
.end
