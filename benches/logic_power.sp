dl_cal gate netlist supply current through reset release and one count
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/dl_cal.spice
.param vdd=1.2

* reltol 1e-3 with a tight abstol and ngspice's own trtol
* At trtol 40 the flops missed the edge that leaves the idle state, so vco_en never rose on the 1,051-cell logic
* (doc/notes/logic-power-steps.rst).
.options method=gear reltol=1e-3 abstol=1e-10 klu

* logic supply alone, drivers and loads on their own
vlogic vdd_logic 0 {vdd}
vdrive vdd_drive 0 {vdd}
vss vss 0 0

* supply charge meter
* The logic's charge is integrated by the solver's own formula. The sampled
* current misses about 5% of it at the steps taken here.
fcharge 0 charge vlogic 1
ccharge charge 0 1p
.ic v(charge)=0

* 40 MHz reference, reset released at 5 ns, 80 MHz div
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 12.45n 25n)
rclk clk_src clk_in 100
xclk_drv clk_ref clk_in vdd_drive vss sg13g2_buf_2
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_in 1k
xrst_drv rst_n rst_in vdd_drive vss sg13g2_buf_1
* div starts after vco_en, as the prescaler does
vdiv div_src 0 pulse(0 {vdd} 1213.3n 50p 50p 6.2n 12.5n)
rdiv div_src div_in 200
xdiv_drv div div_in vdd_drive vss sg13g2_buf_1

* search low, doubler off, window 0, target 0, low band, code 0xa5
xlogic vdd_logic vss clk_ref rst_n div vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd_logic vss vdd_logic vss vss vdd_logic vss vdd_logic
+ pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 done stall miss dl_cal_gates

* kit buffers into the blocks, as in the macro
xpwr_en_buf pwr_en_out pwr_en vdd_drive vss sg13g2_buf_1
xvco_en_buf vco_en_out vco_en vdd_drive vss sg13g2_buf_1
xdbl_en_buf dbl_en_out dbl_en vdd_drive vss sg13g2_buf_1
xband_buf band_out band vdd_drive vss sg13g2_buf_1
xc0_buf c0_out c0 vdd_drive vss sg13g2_buf_1
xc1_buf c1_out c1 vdd_drive vss sg13g2_buf_1
xc2_buf c2_out c2 vdd_drive vss sg13g2_buf_1
xc3_buf c3_out c3 vdd_drive vss sg13g2_buf_1
xc4_buf c4_out c4 vdd_drive vss sg13g2_buf_1
xc5_buf c5_out c5 vdd_drive vss sg13g2_buf_1
xc6_buf c6_out c6 vdd_drive vss sg13g2_buf_1
xc7_buf c7_out c7 vdd_drive vss sg13g2_buf_1

* wire estimates on the read-back pins
cn0 n0 vss 2f
cn1 n1 vss 2f
cn2 n2 vss 2f
cn3 n3 vss 2f
cn4 n4 vss 2f
cn5 n5 vss 2f
cn6 n6 vss 2f
cn7 n7 vss 2f
cn8 n8 vss 2f
cn9 n9 vss 2f
cn10 n10 vss 2f
cn11 n11 vss 2f
cn12 n12 vss 2f
cdone done vss 2f
cstall stall vss 2f
cmiss miss vss 2f

.control
set num_threads=1
save i(vlogic) v(charge) v(vdd_logic) v(done) v(stall) v(vco_en)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12)

* done comes on the 64th reference edge after release, near 1586 ns
tran 100p 1592n 0 1n
rusage time totiter tranpoints rejected

meas tran supply find v(vdd_logic) at=1n
let half = supply/2
meas tran t_vco_en when v(vco_en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

* count read back at the end of the run, the last point
let half_supply=supply/2
.include $ROOT/benches/count_decode.inc
let count_read=count
echo "count_read = $&count_read"
echo "stall_end = $&stalled"

* average from release to done
meas tran q_release find v(charge) at=5.1n
meas tran q_done find v(charge) at=$&t_done
let i_logic_ma = -1000*(q_done-q_release)*1p/(t_done-5.1n)
let p_logic_mw = i_logic_ma*supply
echo "i_logic_ma = $&i_logic_ma"
echo "p_logic_mw = $&p_logic_mw"
.endc
.end
