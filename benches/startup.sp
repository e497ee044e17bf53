dawnlock start-up and swing at one end code
.param band=1 end=0
* differential tank capacitance of each end code, for the thermal kick
.param ctank={band ? (end ? 2.58p : 1.48p) : (end ? 4.14p : 1.86p)}
.param tkick=20p

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls, enable through its driver
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={end*(255-128*band)}
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 100

xvco vdd 0 ibias vtune vdd en 0 band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdiv div 0 5f

* thermal kick at the enable edge: sqrt(kT C) of charge across the tank
* the window source puts time points on the pulse's edges
vwin win 0 pwl(0 0 2.05n 0 2.051n 1 {2.05n+tkick} 1 {2.051n+tkick} 0)
rwin win 0 1meg
bkick xvco.tank_n xvco.tank_p i={sqrt(1.380649e-23*(temper+273.15)*ctank)/tkick*v(win)}
bktc ktc 0 v={sqrt(1.380649e-23*(temper+273.15)/ctank)}
rktc ktc 0 1meg
bct ct 0 v={ctank*1e12}
rct ct 0 1meg

* largest step 4 ps in the high band and 6 ps in the low band, each 40 points or more a period of the band's
* fastest code; the checks against 4 ps in both bands are in doc/run_cost.rst
.csparam tmax={band > 0.5 ? 4e-12 : 6e-12}

.control
save xvco.tank_p xvco.tank_n xvco.xbuf.gate_p xvco.xbuf.gate_n xvco.xbandsw.a xvco.xbandsw.b ktc ct @bkick[i]
save xvco.xcore.tail xvco.xbandsw.gate
save xvco.xtune.g0 xvco.xtune.a0 xvco.xtune.b0 xvco.xtune.g1 xvco.xtune.a1 xvco.xtune.b1
save xvco.xtune.g2 xvco.xtune.a2 xvco.xtune.b2 xvco.xtune.g3 xvco.xtune.a3 xvco.xtune.b3
save xvco.xtune.g4 xvco.xtune.a4 xvco.xtune.b4 xvco.xtune.g5 xvco.xtune.a5 xvco.xtune.b5
save xvco.xtune.g6 xvco.xtune.a6 xvco.xtune.b6 xvco.xtune.g7 xvco.xtune.a7 xvco.xtune.b7
tran $&tmax 50n
rusage time totiter tranpoints rejected
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
let vin=v(xvco.xbuf.gate_p)-v(xvco.xbuf.gate_n)
meas tran tank_peak max vtank from=40n to=50n
meas tran in_max max vin from=40n to=50n
meas tran in_min min vin from=40n to=50n
meas tran t_reach when vtank=0.9*tank_peak cross=1
let t90_ns=(t_reach-2.05e-9)*1e9
let t_early=20n
let t_late=40n
.include read_oscillation.inc
let swing_mvpp=(in_max-in_min)*1e3
let tank_swing_mvpp=2*tank_peak*1e3
meas tran ktc_v find v(ktc) at=1n
let ktc_uv=ktc_v*1e6
meas tran kick_q integ @bkick[i] from=2n to=2.2n
meas tran ct_pf find v(ct) at=1n
let kick_uv=abs(kick_q)/(ct_pf*1e-12)*1e6
meas tran swa min v(xvco.xbandsw.a) from=2n to=50n
meas tran swb min v(xvco.xbandsw.b) from=2n to=50n
let sw_min_v=min(swa,swb)

* largest gate-to-drain or gate-to-source voltage once settled
let pair_gd=abs(v(xvco.tank_n)-v(xvco.tank_p))
let pair_gs=abs(v(xvco.tank_n)-v(xvco.xcore.tail))
meas tran pair_gd_max max pair_gd from=40n to=50n
meas tran pair_gs_max max pair_gs from=40n to=50n
let stress_pair_v=max(pair_gd_max,pair_gs_max)
let bandsw_a=abs(v(xvco.xbandsw.gate)-v(xvco.xbandsw.a))
let bandsw_b=abs(v(xvco.xbandsw.gate)-v(xvco.xbandsw.b))
meas tran bandsw_a_max max bandsw_a from=40n to=50n
meas tran bandsw_b_max max bandsw_b from=40n to=50n
let stress_bandsw_v=max(bandsw_a_max,bandsw_b_max)
let stress_bank_v=0
foreach bit 0 1 2 3 4 5 6 7
  let bank_a=abs(v(xvco.xtune.g$bit)-v(xvco.xtune.a$bit))
  let bank_b=abs(v(xvco.xtune.g$bit)-v(xvco.xtune.b$bit))
  meas tran bank_a_max max bank_a from=40n to=50n
  meas tran bank_b_max max bank_b from=40n to=50n
  let stress_bank_v=max(stress_bank_v,max(bank_a_max,bank_b_max))
end

echo "t90_ns = $&t90_ns"
echo "swing_mvpp = $&swing_mvpp"
echo "tank_swing_mvpp = $&tank_swing_mvpp"
echo "kick_uv = $&kick_uv"
echo "ktc_uv = $&ktc_uv"
echo "sw_min_v = $&sw_min_v"
echo "stress_pair_v = $&stress_pair_v"
echo "stress_bandsw_v = $&stress_bandsw_v"
echo "stress_bank_v = $&stress_bank_v"
.endc
.end
