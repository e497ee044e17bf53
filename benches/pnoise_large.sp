* settled swing and oscillating frequency at one code
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n
tran 10p 52n
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
let t_early=25n
let t_late=45n
.include read_oscillation.inc
meas tran peak max vtank from=$&t_b1 to=$&t_b3
echo "large $&peak $&t_b1 $&t_b3"
echo "drift_pct = $&drift_pct"
.endc
