* detector_levels.spice  Reference levels of the detector pair
* ============================================================================
.param vcm_v     = 1.2
.param vtarget_v = 1.230
