* trim search (rtl/ar_trim.sv) through d_cosim and Icarus
* build, from the project root: iverilog -g2012 -s ar_trim -o "$SIGNOFF_DIR/ar_trim.vvp" rtl/ar_trim.sv
* d_cosim opens ar_trim.vvp relative to ngspice's working folder, not this file's, so ngspice must
* run in $SIGNOFF_DIR. A missing file is no error to ngspice: it warns of mismatched
* XSPICE/co-simulator counts and holds every output at 0.
.model ar_trim_logic d_cosim simulation="ivlng" sim_args=["ar_trim.vvp"] delay=100p
.model ar_trim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ar_trim_out dac_bridge out_low=0 out_high={vlogic} t_rise=0.5n t_fall=0.5n

atrim_in [ck rst_n test cmp] [trim_clk trim_rst_n trim_test trim_cmp] ar_trim_in
atrim [trim_clk trim_rst_n trim_test trim_cmp]
+ [trim_sar4 trim_sar3 trim_sar2 trim_sar1 trim_sar0 trim_done] ar_trim_logic
atrim_out [trim_sar0 trim_sar1 trim_sar2 trim_sar3 trim_sar4 trim_done]
+ [trim_sar0_out trim_sar1_out trim_sar2_out trim_sar3_out trim_sar4_out trim_done_out] ar_trim_out

* output resistance of a small logic driver
rtrim_sar0 trim_sar0_out sar0 1k
rtrim_sar1 trim_sar1_out sar1 1k
rtrim_sar2 trim_sar2_out sar2 1k
rtrim_sar3 trim_sar3_out sar3 1k
rtrim_sar4 trim_sar4_out sar4 1k
rtrim_done trim_done_out done 1k
