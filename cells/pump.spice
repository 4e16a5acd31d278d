* ==============================================================================
* pump.spice                        Drawn pump, drivers and core in one cell
* ==============================================================================

.subckt pump PA PB OA OB RA RB IA IB JA JB ENH VDD VPP VSS FA FB GOA GOB GIA GIB
XDRV  PA PB OA OB RA RB IA IB JA JB DPA DPB KOA KOB ROA ROB KIA KIB RIA RIB
+     VDD VPP VSS pump_drv
XCORE DPA DPB KOA KOB ROA ROB KIA KIB RIA RIB ENH VDD VPP VSS FA FB GOA GOB GIA GIB
+     pump_core
.ends pump
