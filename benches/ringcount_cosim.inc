* ==============================================================================
* ringcount_cosim.inc    ringcount logic co-simulated in Icarus Verilog
* ==============================================================================
*
* The including deck must define .param vdd, and make rtl must have run.
* ngspice resolves a nested include relative to the file that holds it, so
* the line below works from any run folder. make rtl writes that model card
* with the absolute path of ringcount.vvp, because d_cosim opens its design
* file relative to the run folder. Note that a model card left behind after
* ringcount.vvp was deleted makes ngspice hang instead of failing.

.include ../build/rtl/ringcount_cosim_model.inc

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

.model ringcount_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

aringcount_in [ring_tap tck_in rstn_in test_en_in]
+ [ringcount_ring_d ringcount_tck_d ringcount_rstn_d ringcount_test_en_d]
+ ringcount_adc

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Icarus expands each vector port MSB first, so count[15] leads the outputs.
aringcount [ringcount_ring_d ringcount_tck_d ringcount_rstn_d ringcount_test_en_d]
+ [ringcount_c15_d ringcount_c14_d ringcount_c13_d ringcount_c12_d
+  ringcount_c11_d ringcount_c10_d ringcount_c9_d  ringcount_c8_d
+  ringcount_c7_d  ringcount_c6_d  ringcount_c5_d  ringcount_c4_d
+  ringcount_c3_d  ringcount_c2_d  ringcount_c1_d  ringcount_c0_d
+  ringcount_valid_d ringcount_saturated_d]
+ ringcount_logic

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

* An unknown logic level is driven to vdd/2, so it cannot pass for a 0 or a 1.
.model ringcount_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

aringcount_out
+ [ringcount_c15_d ringcount_c14_d ringcount_c13_d ringcount_c12_d
+  ringcount_c11_d ringcount_c10_d ringcount_c9_d  ringcount_c8_d
+  ringcount_c7_d  ringcount_c6_d  ringcount_c5_d  ringcount_c4_d
+  ringcount_c3_d  ringcount_c2_d  ringcount_c1_d  ringcount_c0_d
+  ringcount_valid_d ringcount_saturated_d]
+ [count_15 count_14 count_13 count_12 count_11 count_10 count_9 count_8
+  count_7  count_6  count_5  count_4  count_3  count_2  count_1  count_0
+  valid_out saturated_out]
+ ringcount_dac
