* settled swing and oscillating frequency at one code
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band=0 code={code}
xvco vdd 0 ibias vtune en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
ikick xvco.tank_n xvco.tank_p pwl(0 0 1.05n 0 1.1n 2m 1.15n 0)

.control
save xvco.tank_p xvco.tank_n
tran 10p 40n
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
meas tran peak max vtank from=30n to=40n
meas tran t_first when vtank=0 rise=2 from=30n
meas tran t_last when vtank=0 rise=12 from=30n
echo "large $&peak $&t_first $&t_last"
.endc
