* ----------------------------------------------------------------------
* logic.spice
* Calibration logic through d_cosim
* ----------------------------------------------------------------------

.param logic_edge = 100p

.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+ rise_delay={logic_edge} fall_delay={logic_edge}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1e-15 t_rise={logic_edge} t_fall={logic_edge}
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
+ delay={logic_edge}

* ----------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------

vreset   RESETSOURCE  0 pwl(0 0 {reset_release} 0 {reset_release + logic_edge} {vdd})
rreset   RESETSOURCE  RST_N 1k
venable  ENABLESOURCE 0 pwl(0 0 {enable_rise} 0 {enable_rise + logic_edge} {vdd})
renable  ENABLESOURCE CAL_EN 1k

* ----------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------

ainputs  [PD CMP CAL_EN RST_N CLK] [sleep_d cmp_d enable_d reset_d clock_d] to_logic
alogic   [sleep_d cmp_d enable_d reset_d clock_d]
+        [range_d done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+        cal_logic
aoutputs [range_d done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+        [CAL_RANGE CAL_DONE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+        to_analog
