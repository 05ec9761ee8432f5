* igulo_sar.spice   Search logic netlist view for d_cosim
* ============================================================================
* The d_cosim model igulo_sar_logic is defined by each testbench, because its
* library path needs the project root.

.subckt igulo_sar CLK RST_N EN FORCE FORCE_CODE5 FORCE_CODE4 FORCE_CODE3
+ FORCE_CODE2 FORCE_CODE1 FORCE_CODE0 LSB_ONLY CMP
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE DET_EN CMP_EN VDD VSS

* Input thresholds
ain [CLK RST_N EN FORCE FORCE_CODE5 FORCE_CODE4 FORCE_CODE3 FORCE_CODE2
+ FORCE_CODE1 FORCE_CODE0 LSB_ONLY CMP]
+ [d_clk d_rst_n d_en d_force d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_lsb d_cmp] sar_in
.model sar_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p)

* Logic
alogic [d_clk d_rst_n d_en d_force d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_lsb d_cmp]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_det_en d_cmp_en]
+ null igulo_sar_logic

* Output drivers, edges of a small standard cell into its load
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_det_en d_cmp_en]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE DET_EN CMP_EN] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=80p t_fall=80p)
.ends igulo_sar
