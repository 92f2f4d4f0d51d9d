* ==============================================================================
* test_logic_cosim.inc  test logic co-simulated in Icarus Verilog
* ==============================================================================
*
* The including deck must define .param vdd and drive the nets clk, rstn_in,
* test_en_in, ring_tap and tck_in, and make rtl must have run. ngspice
* resolves a nested include relative to the file that holds it, so the line
* below works from any run folder. make rtl writes that model card with the
* absolute path of test_logic.vvp, because d_cosim opens its design file
* relative to the run folder. Note that a model card left behind after
* test_logic.vvp was deleted makes ngspice hang instead of failing.

.include ../build/rtl/test_logic_cosim_model.inc

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

.model test_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

atest_logic_in [clk rstn_in test_en_in ring_tap tck_in]
+ [test_logic_clk_d test_logic_rstn_d test_logic_test_en_d test_logic_ring_d
+  test_logic_tck_d]
+ test_logic_adc

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Icarus expands each vector port MSB first, so count[15] follows hold.
atest_logic
+ [test_logic_clk_d test_logic_rstn_d test_logic_test_en_d test_logic_ring_d
+  test_logic_tck_d]
+ [test_logic_sel_d test_logic_hold_d
+  test_logic_c15_d test_logic_c14_d test_logic_c13_d test_logic_c12_d
+  test_logic_c11_d test_logic_c10_d test_logic_c9_d  test_logic_c8_d
+  test_logic_c7_d  test_logic_c6_d  test_logic_c5_d  test_logic_c4_d
+  test_logic_c3_d  test_logic_c2_d  test_logic_c1_d  test_logic_c0_d
+  test_logic_valid_d test_logic_saturated_d]
+ test_logic_model

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

* An unknown logic level is driven to vdd/2, so it cannot pass for a 0 or a 1.
* sel_logic and hold_logic stand for the flops' outputs; each bench takes
* them to the pins through the kit's buffer.
.model test_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

atest_logic_out
+ [test_logic_sel_d test_logic_hold_d
+  test_logic_c15_d test_logic_c14_d test_logic_c13_d test_logic_c12_d
+  test_logic_c11_d test_logic_c10_d test_logic_c9_d  test_logic_c8_d
+  test_logic_c7_d  test_logic_c6_d  test_logic_c5_d  test_logic_c4_d
+  test_logic_c3_d  test_logic_c2_d  test_logic_c1_d  test_logic_c0_d
+  test_logic_valid_d test_logic_saturated_d]
+ [sel_logic hold_logic
+  count_15 count_14 count_13 count_12 count_11 count_10 count_9 count_8
+  count_7  count_6  count_5  count_4  count_3  count_2  count_1  count_0
+  valid_out saturated_out]
+ test_logic_dac
