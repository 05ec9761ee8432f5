* igulo_core.spice  Drawn core: driver, switches and LDO
* ============================================================================

.subckt igulo_core A_HI A_LO EN VREF SW VPA VDD VDD_LDO VSS
xlast    A_HI A_LO ph_hi ph_lo VDD VSS         drv_last
xpa      ph_hi ph_lo VPA SW VDD VSS            pa_nn
xldo     EN VREF VPA VDD_LDO VSS               ldo
.ends igulo_core
