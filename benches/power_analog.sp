* analog supply current, oscillating at code 0 of the band, with the doubler on in doubler mode
.csparam dbl_cs={dbl}
.csparam vdd_cs={vdd}
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code=0
.include dl_vco_kicked.inc

.control
if dbl_cs > 0.5
  alter vdbl_en dc = $&vdd_cs
end
save i(v.xsources.vsupply) xvco.tank_p xvco.tank_n
tran 10p 40n
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
let t_early=8n
let t_late=28n
.include read_oscillation.inc
meas tran i_vdd avg i(v.xsources.vsupply) from=30n to=40n
echo "analog $&i_vdd"
.endc
