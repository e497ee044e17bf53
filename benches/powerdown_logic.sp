* the synthesised logic in reset, its supply alone, for its leakage
vlogic vdd_logic 0 {vdd}
vlow low 0 0

xlogic vdd_logic 0 low low low low low low low
+ low low low low low low low low low low low low low
+ low low low low low low low low low
+ pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 done stall miss dl_cal_gates

.control
set num_threads=1
save i(vlogic)
tran 1n 200n 0 20n
rusage time totiter tranpoints rejected
meas tran supply avg i(vlogic) from=100n to=200n
let leak_ua=-supply*1e6
echo "logic_leakage_ua = $&leak_ua"
.endc
