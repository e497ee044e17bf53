* analog supply current, oscillating at code 0 of the band
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code=0
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100
xvco vdd 0 ibias vtune en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
ikick xvco.tank_n xvco.tank_p pwl(0 0 1.05n 0 1.1n 2m 1.15n 0)

.control
save i(v.xsources.vsupply)
tran 10p 40n
meas tran i_vdd avg i(v.xsources.vsupply) from=30n to=40n
echo "analog $&i_vdd"
.endc
