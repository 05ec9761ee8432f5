* port_loads.spice  Top-level loads on SW and RFOUT
* ============================================================================
* The detector sits on the port with EN high and DET_EN low, so its bias is
* off and its hold node starts from ground. Wire loads as in spice/igulo.spice.
vvcm      vcm_src  0  1.3
rvcm      vcm_src  VCM 1k
rdet_en   DET_EN   0  1k
xdet      RFOUT VCM EN DET_EN VDET VDD 0       envdet
cw_sw     SW       0  25f
cw_rfout  RFOUT    0  15f
