* signoff replaces $ROOT with the project root, where make rtl leaves the logic
* compiled for Icarus.

.model trim_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]
.model search_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
.model search_dac dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

.subckt search clk rst_n ready cmp enable trim3 trim2 trim1 trim0 done bias_enable vddl gnd

* INPUT BUFFERS
xbclk clk_b clk vddl gnd sg13g2_buf_1
xbrst rst_b rst_n vddl gnd sg13g2_buf_1
xbrdy ready_b ready vddl gnd sg13g2_buf_1
xbcmp cmp_b cmp vddl gnd sg13g2_buf_1
xbena enable_b enable vddl gnd sg13g2_buf_1

* BRIDGES INTO THE LOGIC
aclk [%vd(clk_b gnd) %vd(rst_b gnd) %vd(ready_b gnd) %vd(cmp_b gnd) %vd(enable_b gnd)]
+ [dclk drst drdy dcmp dena] search_adc

* LOGIC
alogic [dclk drst drdy dcmp dena] [dt3 dt2 dt1 dt0 ddone dbias] trim_sar_cosim

* BRIDGES OUT OF THE LOGIC
aout [dt3 dt2 dt1 dt0 ddone dbias] [%vd(t3_a gnd) %vd(t2_a gnd) %vd(t1_a gnd) %vd(t0_a gnd)
+ %vd(done_a gnd) %vd(bias_a gnd)] search_dac

* OUTPUT BUFFERS
xbt3 trim3 t3_a vddl gnd sg13g2_buf_1
xbt2 trim2 t2_a vddl gnd sg13g2_buf_1
xbt1 trim1 t1_a vddl gnd sg13g2_buf_1
xbt0 trim0 t0_a vddl gnd sg13g2_buf_1
xbdone done done_a vddl gnd sg13g2_buf_1
xbbias bias_enable bias_a vddl gnd sg13g2_buf_1

.ends search
