* detector_levels.spice  Reference levels of the detector pair
* ============================================================================
* VTARGET trips at 108.4 mV of port fundamental (100 mV placed 0.7 dB high) on
* the PA's own waveform at tt and a matched load, from the det_target testbench
* (vtarget_v = 1.33137, target_mv = 31.363, on the extracted core with the
* 80 ohm match). On the 71 ohm match it gives 1.3312 V, 0.03 dB of trip away.
.param vcm_v     = 1.3
.param vtarget_v = 1.33137
