* tank blocks of dl_vco, each held at its tank pins by its own pair of sources (analyses set by model_params.py)

* supply with the core, buffer, prescaler and doubler on ammeters of their own, bias, mid-control and controls
* through their drivers' resistance
vsupply vdd 0 {vdd}
vsupply_core vdd vdd_core 0
vsupply_buffer vdd vdd_buffer 0
vsupply_prescaler vdd vdd_prescaler 0
vsupply_doubler vdd vdd_doubler 0
ibias ibias 0 100u
vtune_src vtune 0 {vdd/2}
vband band_src 0 pwl(0 {band_from*vdd} 20n {band_from*vdd} 20.2n {band*vdd})
rband band_src band 1k
ven en_src 0 pwl(0 {en_from*vdd} 1n {en_from*vdd} 1.05n {en_to*vdd})
ren en_src en 100
vc0 c0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
rc0 c0_src c0 1k
vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rc1 c1_src c1 1k
vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rc2 c2_src c2 1k
vc3 c3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc3 c3_src c3 1k
vc4 c4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rc4 c4_src c4 1k
vc5 c5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc5 c5_src c5 1k
vc6 c6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
rc6 c6_src c6 1k
vc7 c7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
rc7 c7_src c7 1k

* tank pins: dc 0 as the centre tap holds them, ac differential, or a sine of amp volts differential peak
vl_p l_p 0 dc 0 ac 0.5 sin(0 {amp/2} {freq})
vl_n l_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {freq})
vt_p t_p 0 dc 0 ac {tune_p} sin(0 {amp/2} {freq})
vt_n t_n 0 dc 0 ac {tune_n} sin(0 {-amp/2} {freq})
vk_p k_p 0 dc 0 ac 0.5 sin(0 {amp/2} {freq})
vk_n k_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {freq})
vb_p b_p 0 dc 0 ac 0.5 sin(0 {amp/2} {freq})
vb_n b_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {freq})
vw_p w_p 0 dc 0 ac 0.5 sin(0 {amp/2} {freq})
vw_n w_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {freq})

* inductive network; the doubler's load coil, centre-tapped on the doubler's ammeter, carries its DC current
xcoils l_p l_n sw_p sw_n dbl_p dbl_n vdd_doubler 0 dl_coils
xbandsw vdd 0 band sw_p sw_n dl_bandsw

* varactors and bank
xtune vdd 0 vtune vdd c0 c1 c2 c3 c4 c5 c6 c7 t_p t_n dl_tune

* core
xcore vdd_core 0 ibias en band k_p k_n dl_core

* buffer with its own load
xbuf vdd_buffer 0 ibias vdd_buffer b_p b_n lo_p lo_n dl_buffer
xpre vdd_prescaler 0 ibias en lo_p lo_n div dl_prescaler
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdiv div 0 5f

* doubler on the buffer's outputs, as in dl_vco, so its input loads lo in every run; on (dbl_on=1) only in the
* low band's doubler run, for its own supply current
vdbl_en dbl_en_src 0 {dbl_on*vdd}
rdbl_en dbl_en_src dbl_en 1k
xdbl vdd_doubler 0 ibias dbl_en lo_p lo_n dbl_p dbl_n dl_doubler
cdbl_p dbl_p 0 150f
cdbl_n dbl_n 0 150f

* 1 fC into one latch of each divider at 2 ns, once enabled
* A noiseless run holds a balanced divider at its balanced point, and the free-running rate needs it moving.
ikick1 0 xpre.q1_p pwl(0 0 2n 0 2.05n 20u 2.1n 0)
ikick2 0 xpre.q2_p pwl(0 0 2n 0 2.05n 20u 2.1n 0)
