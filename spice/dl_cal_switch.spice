* dl_cal_switch: the calibration logic's switched supply, reset delay and output clamps
*
* In reset the synthesised logic (dl_cal_gates, about 1,500 kit cells) would leak about 10 uA at fast_hot, the
* whole of the off-current limit. Its supply vdd_l is cut by a pMOS header while rst_n is low. A header, not a
* footer: the cells' n-wells sit on vdd_l and are isolated from the substrate, where a footer would have to lift
* the cells' p-wells off the common substrate.
*
* Order at release (rst_n rising): the header turns on, vdd_l rises in about a nanosecond, and only then does the
* delayed reset rst_l release the logic's flops and open the clamps. Until rst_l rises every output is held low,
* so the flops' unknown state while vdd_l ramps never reaches a pin. Order at entry (rst_n falling): the header
* turns off, and vdd_l then falls over microseconds through leakage, while rst_l falls within nanoseconds and
* clamps the outputs and resets the flops. pwr_en is rst_l itself through its clamp, as dl_cal makes it from its
* own reset input.
*
* The inverter, the delay chain and the clamps are on the always-on vdd. A clamp is an and2 whose enable (B) is
* rst_l: with rst_l low its nMOS stack is open at the bottom, so a logic output floating with vdd_l draws no
* current through it. Every input of dl_cal_gates reaches transistor gates only, never a diffusion, so an input
* held high while vdd_l is down forward-biases no junction.
*
* Ports are dl_cal_gates' own, in the same order.

.subckt dl_cal_switch vdd vss clk_ref rst_n div search dbl window0 window1
+ target0 target1 target2 target3 target4 target5 target6 target7 target8 target9 target10 target11 target12
+ band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7
+ pwr_en vco_en dbl_en band code0 code1 code2 code3 code4 code5 code6 code7
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 done stall miss

* header gate: high (off) while rst_n is low
xsleep sleep rst_n vdd vss sg13g2_inv_1

* junction areas here and on the decaps: 5 um fingers, 0.38 um shared and 0.34 um end diffusions
* header: 24 fingers of 5 um; 40 um let vdd_l fall 160 mV at a clock edge at fast_hot (3.9 mA peak)
xheader vdd_l sleep vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u

* decoupling on vdd_l, about 16 pF of thin-oxide gate, which carries each clock edge's charge (10 pF let vdd_l
* fall 85 mV at a clock edge at fast_hot); channels 1 um long so that they answer within tens of ps; it is off,
* and leaks nothing, while vdd_l is down
xdecap1 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap2 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap3 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap4 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap5 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap6 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap7 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xdecap8 vss vdd_l vss vss sg13_lv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* reset delay: sixteen slow delay cells and a buffer, about 5.5 ns at fast_hot, against vdd_l's 2.4 ns to 95%
* there; ten left 1.1 ns of margin
xdelay1 rst_d1 rst_n vdd vss sg13g2_dlygate4sd3_1
xdelay2 rst_d2 rst_d1 vdd vss sg13g2_dlygate4sd3_1
xdelay3 rst_d3 rst_d2 vdd vss sg13g2_dlygate4sd3_1
xdelay4 rst_d4 rst_d3 vdd vss sg13g2_dlygate4sd3_1
xdelay5 rst_d5 rst_d4 vdd vss sg13g2_dlygate4sd3_1
xdelay6 rst_d6 rst_d5 vdd vss sg13g2_dlygate4sd3_1
xdelay7 rst_d7 rst_d6 vdd vss sg13g2_dlygate4sd3_1
xdelay8 rst_d8 rst_d7 vdd vss sg13g2_dlygate4sd3_1
xdelay9 rst_d9 rst_d8 vdd vss sg13g2_dlygate4sd3_1
xdelay10 rst_d10 rst_d9 vdd vss sg13g2_dlygate4sd3_1
xdelay11 rst_d11 rst_d10 vdd vss sg13g2_dlygate4sd3_1
xdelay12 rst_d12 rst_d11 vdd vss sg13g2_dlygate4sd3_1
xdelay13 rst_d13 rst_d12 vdd vss sg13g2_dlygate4sd3_1
xdelay14 rst_d14 rst_d13 vdd vss sg13g2_dlygate4sd3_1
xdelay15 rst_d15 rst_d14 vdd vss sg13g2_dlygate4sd3_1
xdelay16 rst_d16 rst_d15 vdd vss sg13g2_dlygate4sd3_1
* rst_l reaches every flop's reset and the clamps, about 0.5 pF, with a sharp edge
xrst_buf rst_l rst_d16 vdd vss sg13g2_buf_4

* the gated logic, reset by rst_l
xgates vdd_l vss clk_ref rst_l div search dbl window0 window1
+ target0 target1 target2 target3 target4 target5 target6 target7 target8 target9 target10 target11 target12
+ band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7
+ g_pwr_en g_vco_en g_dbl_en g_band g_code0 g_code1 g_code2 g_code3 g_code4 g_code5 g_code6 g_code7
+ g_count0 g_count1 g_count2 g_count3 g_count4 g_count5 g_count6 g_count7 g_count8 g_count9 g_count10 g_count11
+ g_count12 g_done g_stall g_miss dl_cal_gates

* clamps: each output low until rst_l rises
xclamp_pwr_en pwr_en g_pwr_en rst_l vdd vss sg13g2_and2_1
xclamp_vco_en vco_en g_vco_en rst_l vdd vss sg13g2_and2_1
xclamp_dbl_en dbl_en g_dbl_en rst_l vdd vss sg13g2_and2_1
xclamp_band band g_band rst_l vdd vss sg13g2_and2_1
xclamp_code0 code0 g_code0 rst_l vdd vss sg13g2_and2_1
xclamp_code1 code1 g_code1 rst_l vdd vss sg13g2_and2_1
xclamp_code2 code2 g_code2 rst_l vdd vss sg13g2_and2_1
xclamp_code3 code3 g_code3 rst_l vdd vss sg13g2_and2_1
xclamp_code4 code4 g_code4 rst_l vdd vss sg13g2_and2_1
xclamp_code5 code5 g_code5 rst_l vdd vss sg13g2_and2_1
xclamp_code6 code6 g_code6 rst_l vdd vss sg13g2_and2_1
xclamp_code7 code7 g_code7 rst_l vdd vss sg13g2_and2_1
xclamp_count0 count0 g_count0 rst_l vdd vss sg13g2_and2_1
xclamp_count1 count1 g_count1 rst_l vdd vss sg13g2_and2_1
xclamp_count2 count2 g_count2 rst_l vdd vss sg13g2_and2_1
xclamp_count3 count3 g_count3 rst_l vdd vss sg13g2_and2_1
xclamp_count4 count4 g_count4 rst_l vdd vss sg13g2_and2_1
xclamp_count5 count5 g_count5 rst_l vdd vss sg13g2_and2_1
xclamp_count6 count6 g_count6 rst_l vdd vss sg13g2_and2_1
xclamp_count7 count7 g_count7 rst_l vdd vss sg13g2_and2_1
xclamp_count8 count8 g_count8 rst_l vdd vss sg13g2_and2_1
xclamp_count9 count9 g_count9 rst_l vdd vss sg13g2_and2_1
xclamp_count10 count10 g_count10 rst_l vdd vss sg13g2_and2_1
xclamp_count11 count11 g_count11 rst_l vdd vss sg13g2_and2_1
xclamp_count12 count12 g_count12 rst_l vdd vss sg13g2_and2_1
xclamp_done done g_done rst_l vdd vss sg13g2_and2_1
xclamp_stall stall g_stall rst_l vdd vss sg13g2_and2_1
xclamp_miss miss g_miss rst_l vdd vss sg13g2_and2_1
.ends dl_cal_switch
