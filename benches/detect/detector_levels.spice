* detector_levels.spice  Reference levels of the detector pair
* ============================================================================
* VTARGET trips at 108.4 mV of port fundamental (100 mV placed 0.7 dB high) on
* the PA's own waveform at tt and a matched load, from the det_target testbench
* (vtarget_v = 1.33137, target_mv = 31.363, on the extracted core with the
* 80 ohm match). With the 71 ohm match det_target gives 1.3312 V, which moves
* the trip by 0.03 dB, so the value was kept.
.param vcm_v     = 1.3
.param vtarget_v = 1.33137
