* igulo.spice       Igulo top level
* ============================================================================

.subckt igulo VDD VDD_LDO VSS RFIN RFOUT CLK RST_N EN FORCE
+ FORCE_CODE5 FORCE_CODE4 FORCE_CODE3 FORCE_CODE2 FORCE_CODE1 FORCE_CODE0
+ LSB_ONLY VTARGET VCM CMP_OUT DONE VPA

* ----------------------------------------------------------------------------
* Carrier path
* ----------------------------------------------------------------------------
xfront   RFIN a_hi a_lo VDD VSS                drv_front
xlast    a_hi a_lo ph_hi ph_lo VDD VSS         drv_last
xpa      ph_hi ph_lo VPA sw VDD VSS            pa_nn
xmatch   sw RFOUT VSS                          match

* ----------------------------------------------------------------------------
* PA supply
* ----------------------------------------------------------------------------
xdac     code5 code4 code3 code2 code1 code0 vref VDD VSS   dac6
xldo     EN vref VPA VDD_LDO VSS                           ldo

* ----------------------------------------------------------------------------
* Detection
* ----------------------------------------------------------------------------
xdet     RFOUT VCM EN det_en vdet VDD VSS      envdet
xrep     VTARGET EN det_en vrep VDD VSS        replica
xcmp     vdet vrep CLK cmp_en CMP_OUT VDD VSS  comparator

* ----------------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------------
xsar     CLK RST_N EN FORCE FORCE_CODE5 FORCE_CODE4 FORCE_CODE3 FORCE_CODE2
+        FORCE_CODE1 FORCE_CODE0 LSB_ONLY CMP_OUT
+        code5 code4 code3 code2 code1 code0 DONE det_en cmp_en VDD VSS igulo_sar

* ----------------------------------------------------------------------------
* Estimated wire loads to the match and the port, which are not drawn
* ----------------------------------------------------------------------------
* SW: the core's drawn metal4 riser (17 fF in its extraction, 0.135 fF/um)
* and about 60 um more of it to the match. RFOUT: about 100 um of the same.
cw_sw     sw     VSS 25f
cw_rfout  RFOUT  VSS 15f
.ends igulo
