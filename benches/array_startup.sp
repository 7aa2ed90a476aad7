Cavrix array start-up testbench
*==========================================================================
* array_startup.sp   the drawn array alone: supply ramp, every cell resolves
*==========================================================================

*--------------------------------------------------------------------------
* Device under test
*--------------------------------------------------------------------------
XDUT vsup 0 cavrix_array_environment

* The array as the macro holds it during a wake: wordlines clamped to VSS,
* bitlines at VSS, VVDD from the header, the tilt rail tied to it.
.subckt cavrix_array_environment VSUP VSS
XARR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    vvdd vvdd VSS cavrix_array
RHDR  VSUP  vvdd  200     ; header on-resistance at the end of the wake
RWL0  wl0   VSS   1k
RWL1  wl1   VSS   1k
RWL2  wl2   VSS   1k
RWL3  wl3   VSS   1k
RWL4  wl4   VSS   1k
RWL5  wl5   VSS   1k
RWL6  wl6   VSS   1k
RWL7  wl7   VSS   1k
RWL8  wl8   VSS   1k
RWL9  wl9   VSS   1k
RWL10 wl10  VSS   1k
RWL11 wl11  VSS   1k
RWL12 wl12  VSS   1k
RWL13 wl13  VSS   1k
RWL14 wl14  VSS   1k
RWL15 wl15  VSS   1k
.ends cavrix_array_environment

*--------------------------------------------------------------------------
* Supply ramp
*--------------------------------------------------------------------------
* 150 ns from 0 to VDD, about the header's ramp at tt (README, Results: wake_time).
VSUP  vsup  0  PWL(0 0 50n 0 200n {vdd})

*--------------------------------------------------------------------------
* Saved nodes
*--------------------------------------------------------------------------
.include benches/stim/save_array.inc
.save v(vsup) v(xdut.vvdd)

*--------------------------------------------------------------------------
* Simulation
*--------------------------------------------------------------------------
* The step stays below 0.1 ns, short against the cells' regeneration, as the
* macro benches' governor holds it during their wake.
.option method=gear reltol=1e-3 klu
.tran 0.1n 300n uic
.control
run
write array_startup.raw
.endc
.end
