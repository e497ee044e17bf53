* dl_cal in Icarus through d_cosim, with kit buffers on the analog side

.subckt dl_cal_mixed vdd vss clk_ref rst_n div dbl band_in
+ c_in0 c_in1 c_in2 c_in3 c_in4 c_in5 c_in6 c_in7
+ pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 done stall miss
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
+ vhigh=1.2

* div through a kit buffer, as in the macro
xdiv_buf div_buf div vdd vss sg13g2_buf_1

* analog to logic
* A single threshold keeps inputs out of x: Icarus takes 0->x and x->1 each
* as a posedge, so a two-level bridge would clock the logic twice.
ain [%vd(clk_ref vss) %vd(rst_n vss) %vd(div_buf vss) %vd(vss vss) %vd(dbl vss) %vd(band_in vss)
+ %vd(c_in7 vss) %vd(c_in6 vss) %vd(c_in5 vss) %vd(c_in4 vss)
+ %vd(c_in3 vss) %vd(c_in2 vss) %vd(c_in1 vss) %vd(c_in0 vss)]
+ [clk_d rst_d div_d low_d dbl_d band_in_d ci7_d ci6_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d] to_logic
.model to_logic adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=20p fall_delay=20p

* the logic
* Ports go in RTL declaration order, inputs then outputs, each bus msb first:
* search, window[1:0] and target[12:0] are tied low (one count over 8 cycles).
alogic [clk_d rst_d div_d low_d dbl_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ band_in_d ci7_d ci6_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d]
+ [pwr_en_d vco_en_d dbl_en_d band_d co7_d co6_d co5_d co4_d co3_d co2_d co1_d co0_d
+ n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d done_d stall_d miss_d] dl_cal_cosim
.model dl_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dl_cal.vvp"] delay=200p

* logic to analog
aout [pwr_en_d vco_en_d dbl_en_d band_d co0_d co1_d co2_d co3_d co4_d co5_d co6_d co7_d
+ done_d stall_d miss_d n0_d n1_d n2_d n3_d n4_d n5_d n6_d n7_d n8_d n9_d n10_d n11_d n12_d]
+ [pwr_en_a vco_en_a dbl_en_a band_a c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a
+ done stall miss n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12] from_logic
.model from_logic dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=50p t_fall=50p

* kit buffers into the blocks
xpwr_en_buf pwr_en pwr_en_a vdd vss sg13g2_buf_1
xvco_en_buf vco_en vco_en_a vdd vss sg13g2_buf_1
xdbl_en_buf dbl_en dbl_en_a vdd vss sg13g2_buf_1
xband_buf band band_a vdd vss sg13g2_buf_1
xc0_buf c0 c0_a vdd vss sg13g2_buf_1
xc1_buf c1 c1_a vdd vss sg13g2_buf_1
xc2_buf c2 c2_a vdd vss sg13g2_buf_1
xc3_buf c3 c3_a vdd vss sg13g2_buf_1
xc4_buf c4 c4_a vdd vss sg13g2_buf_1
xc5_buf c5 c5_a vdd vss sg13g2_buf_1
xc6_buf c6 c6_a vdd vss sg13g2_buf_1
xc7_buf c7 c7_a vdd vss sg13g2_buf_1
.ends dl_cal_mixed
