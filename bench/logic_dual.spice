* ----------------------------------------------------------------------
* logic_dual.spice
* Two-channel calibration logic through d_cosim
* ----------------------------------------------------------------------

.param logic_edge = 100p

* The bridges take their levels from node 0, a few millivolts from the
* die's VSS behind the package.
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+ rise_delay={logic_edge} fall_delay={logic_edge}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1e-15 t_rise={logic_edge} t_fall={logic_edge}
.model cal_logic_dual d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar_dual.vvp"]
+ delay={logic_edge}

* ----------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------

vreset   RESETSOURCE  VSS pwl(0 0 {reset_release} 0 {reset_release + logic_edge} {vdd})
rreset   RESETSOURCE  RST_N 1k

* ----------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------

* Each bench drives CAL_EN_A and CAL_EN_B.
ainputs  [PD_B PD_A CMP_B CMP_A CAL_EN_B CAL_EN_A RST_N CLK]
+        [sleep_b_d sleep_a_d cmp_b_d cmp_a_d enable_b_d enable_a_d reset_d clock_d]
+        to_logic
alogic   [sleep_b_d sleep_a_d cmp_b_d cmp_a_d enable_b_d enable_a_d reset_d clock_d]
+        [range_b_d done_b_d code_b6_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d
+         range_a_d done_a_d code_a6_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+        cal_logic_dual
aoutputs [range_b_d done_b_d code_b6_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d
+         range_a_d done_a_d code_a6_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+        [CAL_RANGE_B CAL_DONE_B CODE_B6 CODE_B5 CODE_B4 CODE_B3 CODE_B2 CODE_B1 CODE_B0
+         CAL_RANGE_A CAL_DONE_A CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0]
+        to_analog
