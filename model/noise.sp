Cavrix model: cell noise
*==========================================================================
* noise.sp   thermal noise of cells held at their balance point
*==========================================================================
.include @HEADER@
.include @NETLIST@

*--------------------------------------------------------------------------
* Array
*--------------------------------------------------------------------------
* As in offset.sp. Each bisection source is in series with 1 H, so that it
* holds the cell's balance point at DC and leaves the cell free in .noise.
XARR vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vvdd vvddr 0 cavrix_array

*--------------------------------------------------------------------------
* Supplies
*--------------------------------------------------------------------------
VVVDD  vvdd   0     0.4
VSPLIT vvddr  vvdd  0
VBL    vbl    0     1.2

*--------------------------------------------------------------------------
* Balance sources, charging sinks and probe
*--------------------------------------------------------------------------
.include sources.inc
* 0 A at DC. The noise input, and with 1 A of AC the probed cell's capacitance
IAC    @PROBE_QB@  @PROBE_Q@  dc 0  ac 1

*--------------------------------------------------------------------------
* Noise
*--------------------------------------------------------------------------
* KLU gives wrong .noise results: the sparse solver is used.
.option sparse
.control
.include noise_control.inc
.endc
.end
