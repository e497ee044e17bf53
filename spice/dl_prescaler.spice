* cml latch of the first divider, 6.3 GHz clock
* The clock pair is the latch's tail. Each device mirrors the bias diode, and its gate is
* driven through the input coupling. A current source under a clock pair does not fit
* below the data pair at slow_cold, 1.08 V, where the clock devices keep only 0.17 V.
* The hold pair is wider than the data pair. At 1.9 GHz and the smallest swing a weaker
* hold loop does not regenerate, and the divider runs free and miscounts.
.subckt dl_prescaler_latch1 vdd vss clk_p clk_n d_p d_n q_p q_n
xmc1 track clk_p vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmc2 hold clk_n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmd1 q_n d_p track vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmd2 q_p d_n track vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmh1 q_n q_p hold vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmh2 q_p q_n hold vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 4.75 um loads: with 4.5 um the hold loop gain fell to 1.09 at ff, 1.08 V, 85 C, and the divider
* followed a 2.3 GHz clock instead of dividing it; 5 um was too slow at 6.3 GHz at ss, 1.08 V, 85 C
xrp vdd q_p vss rppd w=1u l=4.75u
xrn vdd q_n vss rppd w=1u l=4.75u
xcwp q_p vss cparasitic c=3f
xcwn q_n vss cparasitic c=3f
.ends

* cml latch of the second divider, half current
* Pair widths are set by the hold loop gain at fast_hot, not by speed.
.subckt dl_prescaler_latch2 vdd vss clk_p clk_n d_p d_n q_p q_n
xmc1 track clk_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmc2 hold clk_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmd1 q_n d_p track vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmd2 q_p d_n track vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmh1 q_n q_p hold vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmh2 q_p q_n hold vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xrp vdd q_p vss rppd w=1u l=10u
xrn vdd q_n vss rppd w=1u l=10u
xcwp q_p vss cparasitic c=3f
xcwn q_n vss cparasitic c=3f
.ends

* static toggle flop, rising edge, transmission-gate master and slave
.subckt dl_prescaler_dff vdd vss clk q qb
xnc clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpc clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* master, open while clk is low
xtn1 qb clkb m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp1 qb clk m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp2 m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtn2 m3 clk m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp2 m3 clkb m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* slave, open while clk is high
xtn3 m2 clk s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp3 m2 clkb s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3 q s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp4 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn4 qb clkb s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp4 qb clk s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt dl_prescaler vdd vss ibias en in_p in_n div

* enable, since the first divider runs free with no input and would clock the logic
* disabled, the biases sit at vss and the converter output is held high
* Held low, the converter's output fought its own pmos mirror, since the latches' outputs sit at vdd and keep the
* pair on, and it drew 0.24 ma in every band wait (doc/notes/prescaler-disabled-current.rst).
xen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_bias bias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_ref ref en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_conv conv_o en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* references, 20 uA each
xmr ref ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmd ref ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb bias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk bias bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* first divide by 2
xc1p in_p clk1_p cap_cmim w=11u l=11u
xc1n in_n clk1_n cap_cmim w=11u l=11u
xr1p bias clk1_p vss rppd w=0.5u l=20u
xr1n bias clk1_n vss rppd w=0.5u l=20u
xl1 vdd vss clk1_p clk1_n q1_p q1_n r1_p r1_n dl_prescaler_latch1
xl2 vdd vss clk1_n clk1_p r1_p r1_n q1_n q1_p dl_prescaler_latch1

* second divide by 2
xc2p q1_p clk2_p cap_cmim w=6u l=6u
xc2n q1_n clk2_n cap_cmim w=6u l=6u
xr2p bias clk2_p vss rppd w=0.5u l=20u
xr2n bias clk2_n vss rppd w=0.5u l=20u
xl3 vdd vss clk2_p clk2_n q2_p q2_n r2_p r2_n dl_prescaler_latch2
xl4 vdd vss clk2_n clk2_p r2_p r2_n q2_n q2_p dl_prescaler_latch2

* cml to cmos, 110 uA
xmct conv_tail ref vss vss sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xmc1 conv_m q2_p conv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2 conv_o q2_n conv_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp1 conv_m conv_m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 conv_o conv_m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xni1 clk3_n conv_o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpi1 clk3_n conv_o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xni2 clk3 clk3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpi2 clk3 clk3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ripple divide by 16
xf1 vdd vss clk3 t1 t1_n dl_prescaler_dff
xf2 vdd vss t1 t2 t2_n dl_prescaler_dff
xf3 vdd vss t2 t3 t3_n dl_prescaler_dff
xf4 vdd vss t3 t4 t4_n dl_prescaler_dff
* output nor, so that div is held low while disabled
xno div t4_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xno_en div en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpo_en out_mid en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpo div t4_n out_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire estimates
xcw1 clk1_p vss cparasitic c=5f
xcw2 clk1_n vss cparasitic c=5f
xcw3 q1_p vss cparasitic c=3f
xcw4 q1_n vss cparasitic c=3f
xcw5 clk3 vss cparasitic c=2f
xcw6 div vss cparasitic c=5f

.ends
