* dawnlock tuning: varactors and the 8-bit bank
.subckt dl_tune vdd vss vtune pwr_en c0 c1 c2 c3 c4 c5 c6 c7 tank_p tank_n

* mid-control reference and varactor gate bias
* The replica hangs one pmos vsg below 0.590 vdd, not vdd/2, and its well is on vdd like the varactors', so it
* carries their body effect. The ratio balances the two weakest reaches of the low band, vtune at vdd at fast_hot
* and vtune at 0 at slow_cold (doc/notes/varactor-centre.rst).
xrmid_t mid_top vmid vss rhigh w=0.5u l=6.97u
xrmid_b vmid vss vss rhigh w=0.5u l=10.03u
xrep vgb vgb vmid vdd sg13_lv_pmos w=2u l=0.65u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrrep vgb rep_foot vss rhigh w=0.5u l=34u

* power-down
* The divider is cut at vdd and the replica's load at vss. vmid falls, the replica turns off, and vgb keeps its
* charge through a short power-down. The divider's switch, about 100 ohm, moves vmid by under 1 mv.
xoff_p pwr_off pwr_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_n pwr_off pwr_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_mid mid_top pwr_off vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=20.76u
xoff_rep rep_foot pwr_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 60 pf on the gate bias
* It filters the replica's and divider's noise, about 25 nv/rthz at 1 mhz, which moves both varactors together,
* and it soaks up the charge that the varactors' gates pump into the node as the oscillation starts.
xcgb1 vgb vss cap_cmim w=100u l=100u
xcgb2 vgb vss cap_cmim w=100u l=100u
xcgb3 vgb vss cap_cmim w=100u l=100u
xcgb4 vgb vss cap_cmim w=100u l=100u
xctune vtune vss cap_cmim w=30u l=30u

* varactors, ac coupled through 1 pf, wells on vdd
* 100 um a side: at 80 um the low band's total reach at fast_hot was 1.6%, too little to hold 0.5% each way
* at both fast_hot and slow_cold, whose centres differ by about 0.6%
* A well on vtune accumulates below about 0.24 v, and the frequency turned back up near vtune at 0.
xcc_p tank_p vg_p cap_cmim w=25.8u l=25.8u
xcc_n tank_n vg_n cap_cmim w=25.8u l=25.8u

* gate resistors, 2.5 kohm
* 92.5 kohm with the gate's 1.6 pf took about 150 ns, so short runs read an unsettled frequency; 2.5 kohm settles
* in about 5 ns, and its noise and loss are small beside the tank's (doc/notes/varactor-gate-settling.rst)
xrg_p vg_p vgb vss rppd w=1u l=9.5u
xrg_n vg_n vgb vss rppd w=1u l=9.5u
xvar_p vtune vg_p vtune vdd sg13_lv_pmos w=100u l=0.65u ng=50 ad=19.0p as=19.6p pd=119.0u ps=123.0u
xvar_n vtune vg_n vtune vdd sg13_lv_pmos w=100u l=0.65u ng=50 ad=19.0p as=19.6p pd=119.0u ps=123.0u

* bank bits: bit 0 has 22.4 fF plates and a 10 um switch; each higher bit doubles the plate area (one square
* plate each side) and the switch width
* off plates sit at vdd and on plates at vss, so the swing forward-biases no junction

* bit 0
xi0a_p cb0 c0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi0a_n cb0 c0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi0b_p g0 cb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi0b_n g0 cb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc0p tank_p a0 cap_cmim w=3.860u l=3.860u
xc0n tank_n b0 cap_cmim w=3.860u l=3.860u
xs0 a0 g0 b0 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=16.52u
xr0a a0 cb0 vss rhigh w=0.5u l=17u
xr0b b0 cb0 vss rhigh w=0.5u l=17u

* bit 1
xi1a_p cb1 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi1a_n cb1 c1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi1b_p g1 cb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.76u
xi1b_n g1 cb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc1p tank_p a1 cap_cmim w=5.459u l=5.459u
xc1n tank_n b1 cap_cmim w=5.459u l=5.459u
xs1 a1 g1 b1 vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.04u
xr1a a1 cb1 vss rhigh w=0.5u l=17u
xr1b b1 cb1 vss rhigh w=0.5u l=17u

* bit 2
xi2a_p cb2 c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi2a_n cb2 c2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2b_p g2 cb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=25.52u
xi2b_n g2 cb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.76u
xc2p tank_p a2 cap_cmim w=7.720u l=7.720u
xc2n tank_n b2 cap_cmim w=7.720u l=7.720u
xs2 a2 g2 b2 vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.08u
xr2a a2 cb2 vss rhigh w=0.5u l=17u
xr2b b2 cb2 vss rhigh w=0.5u l=17u

* bit 3
xi3a_p cb3 c3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi3a_n cb3 c3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi3b_p g3 cb3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.04u
xi3b_n g3 cb3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=25.52u
xc3p tank_p a3 cap_cmim w=10.918u l=10.918u
xc3n tank_n b3 cap_cmim w=10.918u l=10.918u
xs3 a3 g3 b3 vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=15.2p as=15.95p pd=92.16u ps=97.16u
xr3a a3 cb3 vss rhigh w=0.5u l=17u
xr3b b3 cb3 vss rhigh w=0.5u l=17u

* bit 4
xi4a_p cb4 c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi4a_n cb4 c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi4b_p g4 cb4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.08u
xi4b_n g4 cb4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.04u
xc4p tank_p a4 cap_cmim w=15.440u l=15.440u
xc4n tank_n b4 cap_cmim w=15.440u l=15.440u
xs4 a4 g4 b4 vss sg13_lv_nmos w=160u l=0.13u ng=64 ad=30.4p as=31.15p pd=184.3u ps=189.3u
xr4a a4 cb4 vss rhigh w=0.5u l=17u
xr4b b4 cb4 vss rhigh w=0.5u l=17u

* bit 5
xi5a_p cb5 c5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi5a_n cb5 c5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi5b_p g5 cb5 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.2u
xi5b_n g5 cb5 vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.08u
xc5p tank_p a5 cap_cmim w=21.835u l=21.835u
xc5n tank_n b5 cap_cmim w=21.835u l=21.835u
xs5 a5 g5 b5 vss sg13_lv_nmos w=320u l=0.13u ng=128 ad=60.8p as=61.55p pd=368.6u ps=373.6u
xr5a a5 cb5 vss rhigh w=0.5u l=17u
xr5b b5 cb5 vss rhigh w=0.5u l=17u

* bit 6
xi6a_p cb6 c6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi6a_n cb6 c6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi6b_p g6 cb6 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.2u
xi6b_n g6 cb6 vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.08u
xc6p tank_p a6 cap_cmim w=30.880u l=30.880u
xc6n tank_n b6 cap_cmim w=30.880u l=30.880u
xs6 a6 g6 b6 vss sg13_lv_nmos w=640u l=0.13u ng=256 ad=121.6p as=122.3p pd=737.3u ps=742.3u
xr6a a6 cb6 vss rhigh w=0.5u l=6.8u
xr6b b6 cb6 vss rhigh w=0.5u l=6.8u

* bit 7
xi7a_p cb7 c7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
xi7a_n cb7 c7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi7b_p g7 cb7 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.2u
xi7b_n g7 cb7 vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.08u
xc7p tank_p a7 cap_cmim w=43.671u l=43.671u
xc7n tank_n b7 cap_cmim w=43.671u l=43.671u
xs7 a7 g7 b7 vss sg13_lv_nmos w=1280u l=0.13u ng=512 ad=243.2p as=243.9p pd=1475u ps=1480u
xr7a a7 cb7 vss rhigh w=0.5u l=6.8u
xr7b b7 cb7 vss rhigh w=0.5u l=6.8u
.ends dl_tune
