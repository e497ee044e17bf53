.subckt dl_doubler vdd vss ibias dbl_en lo_p lo_n dbl_p dbl_n

* enable, minimum inverters
* on drives the cascode's gate, so it carries 0.3 pf to hold that gate against dbl_n's swing
xinv_p en_b dbl_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_n en_b dbl_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xon_p on en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xon_n on en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcon on vss cap_cmim w=14u l=14u

* references, 20 ua each, as the buffer's mirror
* The series switches cut the mirrors, since ibias keeps its 100 ua while the doubler is off.
xmr_push mir_push ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsr_push bias_push en_b mir_push vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_push bias_push en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr_inv mir_inv ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsr_inv bias_inv en_b mir_inv vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_inv bias_inv en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pair bias, a quarter of the pair's width: about 0.1 ma a device at rest, within 30 mv of threshold
xmd_push bias_push bias_push vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* inverter bias, an eighth of its width: 0.22 to 0.30 ma
xmd_inv bias_inv bias_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input coupling, 0.15 pf against about 55 ff of gate, 19 kohm to the bias
* 42 to 45 ff on each lo output, under its 50 ff allowance
xcp lo_p gate_p cap_cmim w=10u l=10u
xcn lo_n gate_n cap_cmim w=10u l=10u
xrbp bias_push gate_p vss rppd w=0.5u l=38u
xrbn bias_push gate_n vss rppd w=0.5u l=38u

* push-push pair, the widest that the input allowance leaves
* Its summed drain current carries 2f and, by matching alone, no fundamental.
xpush_p pair gate_p vss vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xpush_n pair gate_n vss vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* cascode, 1 ma peaks at 0.7 v of vgs at slow_cold, which leaves the pair 0.36 v
* It keeps the pair's drains off dbl_n and opens the pair's path when off, where lo still swings the gates.
xcas dbl_n on pair vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* inverting stage, dbl_n to dbl_p
* a gain of 1 at the band's low end and 1.7 at its top
xci dbl_n gate_i cap_cmim w=8.1u l=8.1u
xrbi bias_inv gate_i vss rppd w=0.5u l=38u
xinv dbl_p gate_i vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* loads beside the coil, 1.5 kohm a side
* They lower the loaded q to about 6 so that one coil covers 4.5 to 5.7 ghz.
xrlp vdd dbl_p vss rppd w=2u l=11.3u
xrln vdd dbl_n vss rppd w=2u l=11.3u

* 20 ff on dbl_p in place of the cascode's larger drain on dbl_n
xcbal dbl_p vss cap_cmim w=3.6u l=3.6u

* wire estimates
xcw_p dbl_p vss cparasitic c=10f
xcw_n dbl_n vss cparasitic c=10f
.ends dl_doubler
