* dawnlock analog top
.subckt dl_vco vdd vss ibias vtune pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div

* power-down
* ibias is pulled close to vdd, which turns off every pmos mirror of the blocks, and the reference's 100 ua
* flows here; 10 um at minimum length keeps its drop small beside a mirror's threshold
xoff_ibias ibias pwr_en vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=20.76u

* tank
xcore vdd vss ibias vco_en band tank_p tank_n dl_core
xcoils tank_p tank_n sw_p sw_n dbl_p dbl_n vdd vss dl_coils
xbandsw vdd vss band sw_p sw_n dl_bandsw
xtune vdd vss vtune pwr_en c0 c1 c2 c3 c4 c5 c6 c7 tank_p tank_n dl_tune

* wire estimates for the routing between blocks and to the coils, which is not drawn
* 0.1 pf differential at the tank; the drawn cells bring their own wiring
xwire_p tank_p vss cparasitic c=200f
xwire_n tank_n vss cparasitic c=200f
xwire_swp sw_p vss cparasitic c=30f
xwire_swn sw_n vss cparasitic c=30f

* outputs
xbuf vdd vss ibias pwr_en tank_p tank_n lo_p lo_n dl_buffer
xpre vdd vss ibias vco_en lo_p lo_n div dl_prescaler
xdbl vdd vss ibias dbl_en lo_p lo_n dbl_p dbl_n dl_doubler
xwire_lop lo_p vss cparasitic c=20f
xwire_lon lo_n vss cparasitic c=20f
.ends dl_vco
