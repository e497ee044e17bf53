.subckt dl_buffer vdd vss ibias pwr_en in_p in_n out_p out_n

* power-down
* the pmos mirrors are off with ibias at vdd; the nmos reference is pulled to vss
xoff_p pwr_off pwr_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff_n pwr_off pwr_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_ref ref pwr_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail reference, 40 uA
xmr1 ref ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr2 ref ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmd ref ref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate bias, diode plus 0.35 V
* The gate bias has its own branch so that the tail mirror keeps a full VSD at 1.08 V.
* It tracks the pair's VGS through the diode, which keeps about 0.2 V on the tail.
xmb bias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrs bias shift vss rppd w=0.5u l=36u
xms shift shift vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail, 78 fingers, 2.8 mA at tt
xmt tail ref vss vss sg13_lv_nmos w=312u l=0.5u ng=78 ad=59.28p as=60.48p pd=341.6u ps=350.2u

* input coupling, 0.49 pF against about 0.1 pF of gate
xcp in_p gate_p cap_cmim w=18u l=18u
xcn in_n gate_n cap_cmim w=18u l=18u
xrgp bias gate_p vss rppd w=0.5u l=38u
xrgn bias gate_n vss rppd w=0.5u l=38u

* pair, moderate inversion for gm
xm1 out_n gate_p tail vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
xm2 out_p gate_n tail vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u

* loads, 165 ohm for a 5 GHz pole with the lo load
xrlp vdd out_p vss rppd w=4u l=2.3u
xrln vdd out_n vss rppd w=4u l=2.3u

* wire estimates
xcwp out_p vss cparasitic c=10f
xcwn out_n vss cparasitic c=10f
xcwgp gate_p vss cparasitic c=5f
xcwgn gate_n vss cparasitic c=5f

.ends
