* the synthesised logic behind its switched supply: leakage in reset, then its wake-up at release
* All of dl_cal_switch (header, delay, clamps and the gated cells) is on vlogic, so its current is the logic's
* share of the off current. Inputs are driven from their own supply.
vlogic vdd_logic 0 {vdd}
vdrive vdd_drive 0 {vdd}

* reset until 200 ns; the reference starts with the release's cycle, as a reference held off in reset would
.param t_release=200n
.csparam t_release={t_release}
.csparam v_up={0.95*vdd}
.csparam v_half={0.5*vdd}
.csparam v_supply={vdd}
.csparam t_stop={t_release+20n}
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
rrst rst_src rst_in 1k
xrst_drv rst_n rst_in vdd_drive 0 sg13g2_buf_1
vclk clk_src 0 pulse(0 {vdd} {t_release+12n} 50p 50p 12.45n 25n)
rclk clk_src clk_in 100
xclk_drv clk_ref clk_in vdd_drive 0 sg13g2_buf_2

* search low, doubler off, window 0, target 0, band_in low, code_in 0xa5: after release band stays low and code
* reads 0xa5 from the latches
* vdd_l in reset is set by leakage alone, and at slow_cold the operating point failed to converge through gmin
* and source stepping, with or without a nodeset; it is held at 0 for the operating point and then left to
* float to its level in reset, a few mV from 0 (1 uV at slow_cold, 16 mV at fast_hot)
.ic v(xlogic.vdd_l)=0

xlogic vdd_logic 0 clk_ref rst_n 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_drive 0 vdd_drive 0 0 vdd_drive 0 vdd_drive
+ pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 done stall miss dl_cal_switch

.control
set num_threads=1
save i(vlogic) xlogic.vdd_l xlogic.rst_l rst_n pwr_en vco_en band c0 c1 c2 c3 c4 c5 c6 c7 done

tran 0.1n $&t_stop 0 20n
rusage time totiter tranpoints rejected

* leakage over the last 100 ns of reset
let t_leak=t_release-100n
meas tran supply avg i(vlogic) from=$&t_leak to=$&t_release
let leak_ua=-supply*1e6
echo "logic_leakage_ua = $&leak_ua"
meas tran vdd_l_off avg xlogic.vdd_l from=$&t_leak to=$&t_release
echo "vdd_l_off_v = $&vdd_l_off"

* wake-up: vdd_l must be within 5% of vdd before the delayed reset releases the flops and opens the clamps
meas tran t_up when xlogic.vdd_l=$&v_up rise=1 td=$&t_release
meas tran t_rst when xlogic.rst_l=$&v_half rise=1 td=$&t_release
let reset_margin_ns=(t_rst-t_up)*1e9
echo "reset_margin_ns = $&reset_margin_ns"

* vdd_l's lowest from just before the first clock edge after release
let t_run=t_release+11.5n
meas tran vdd_l_min min xlogic.vdd_l from=$&t_run to=$&t_stop
let drop_mv=(v_supply-vdd_l_min)*1000
echo "vdd_l_drop_mv = $&drop_mv"

* the outputs at the end: pwr_en high, vco_en, band and done low, code 0xa5 (1 on bits 0, 2, 5 and 7)
let t_look=t_stop-1n
meas tran out_pwr_en find v(pwr_en) at=$&t_look
meas tran out_vco_en find v(vco_en) at=$&t_look
meas tran out_band find v(band) at=$&t_look
meas tran out_done find v(done) at=$&t_look
meas tran out_c0 find v(c0) at=$&t_look
meas tran out_c1 find v(c1) at=$&t_look
meas tran out_c2 find v(c2) at=$&t_look
meas tran out_c3 find v(c3) at=$&t_look
meas tran out_c4 find v(c4) at=$&t_look
meas tran out_c5 find v(c5) at=$&t_look
meas tran out_c6 find v(c6) at=$&t_look
meas tran out_c7 find v(c7) at=$&t_look
let wrong=(out_pwr_en lt v_half)+(out_vco_en gt v_half)+(out_band gt v_half)+(out_done gt v_half)
let wrong=wrong+(out_c0 lt v_half)+(out_c1 gt v_half)+(out_c2 lt v_half)+(out_c3 gt v_half)
let wrong=wrong+(out_c4 gt v_half)+(out_c5 lt v_half)+(out_c6 gt v_half)+(out_c7 lt v_half)
echo "wake_wrong_outputs = $&wrong"

* every output stays low through reset and until rst_l rises
meas tran clamp_en max v(vco_en) from=0 to=$&t_rst
meas tran clamp_c0 max v(c0) from=0 to=$&t_rst
echo "clamp_vco_en_v = $&clamp_en"
echo "clamp_code_v = $&clamp_c0"
.endc
