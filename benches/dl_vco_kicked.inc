* dl_vco enabled at 1 ns through its driver, with its loads and a large kick across the tank, for the benches that
* measure only the settled oscillation; the deck gives its own dl_vco_sources instance (band, code and vtune)
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100
vdbl_en dbl_en 0 0
xvco vdd 0 ibias vtune vdd en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdbl_p dbl_p 0 150f
cdbl_n dbl_n 0 150f
cdiv div 0 5f
ikick xvco.tank_n xvco.tank_p pwl(0 0 1.05n 0 1.1n 2m 1.15n 0)

* symmetry kick of about 1 fC into one latch of each divider, as in the whole-circuit bench
* A noiseless run holds a balanced divider at its balanced point, and its current then is not the running one.
rkick en kick_slow 10k
ckick_slow kick_slow 0 200f
ckick1 kick_slow xvco.xpre.q1_p 1f
ckick2 kick_slow xvco.xpre.q2_p 1f
