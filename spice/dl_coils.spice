* dawnlock lumped coils
.subckt dl_coils tank_p tank_n sw_p sw_n dbl_p dbl_n vdd vss

* l2, 1.41 nh differential, centre tap on vss
* q = 15 at 2.45 and 5.2 ghz from conductor and substrate loss
l2p tank_p l2p_r 0.705n
r2p l2p_r vss 0.49
l2n tank_n l2n_r 0.705n
r2n l2n_r vss 0.49
r2sub tank_p tank_n 1017

* l1, 0.99 nh differential, split at its middle by the band switch
* q = 15 at 5.2 ghz, conductor loss only
l1p tank_p l1p_r 0.495n
r1p l1p_r sw_p 1.075
l1n tank_n l1n_r 0.495n
r1n l1n_r sw_n 1.075

* doubler load, 9.2 nh differential, centre tap on vdd, outside the doubler's drawn area
* q = 15 at 5.2 ghz, conductor loss only
ldp dbl_p ldp_r 4.6n
rdp ldp_r vdd 10.02
ldn dbl_n ldn_r 4.6n
rdn ldn_r vdd 10.02
.ends dl_coils
