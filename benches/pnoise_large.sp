* settled swing and oscillating frequency at one code
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band=0 code={code}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n
tran 10p 40n
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
meas tran peak max vtank from=30n to=40n
meas tran t_first when vtank=0 rise=2 from=30n
meas tran t_last when vtank=0 rise=12 from=30n
echo "large $&peak $&t_first $&t_last"
.endc
