* supply, bias, fine tuning, band and bank code of dl_vco
* vt is vtune as a share of vdd; code[7] is held low in the high band
.subckt dl_vco_sources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 band=0 code=0 vt=0.5
vsupply vdd 0 {vdd}
ibias ibias 0 100u
vtune_src tune_src 0 {vt*vdd}
* 1 kohm, as a loop filter's shunt capacitor looks over tens of nanoseconds; through 10 kohm the varactors'
* start-up charge took about 100 ns to leave vtune (doc/notes/varactor-gate-settling.rst)
rtune tune_src vtune 1k

* controls through their drivers' resistance
vband band_src 0 {band*vdd}
rband band_src band 1k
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
vc7 c7_src 0 {vdd*(floor(code/128)-2*floor(code/256))*(1-band)}
rc7 c7_src c7 1k
.ends dl_vco_sources
