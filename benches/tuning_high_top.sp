dawnlock high band's code 0, varactor at mid-control
.param band=1 code=0

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* the tuning bench's run at the one end code that the band switch's own row judges
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
.include dl_vco_kicked.inc

* trapezoidal steps, bounded from each code's period in frequency_step.inc
.options method=trap

.control
save xvco.tank_p xvco.tank_n i(v.xsources.vsupply)
compose run_band values 1
compose run_code values 0
.include frequency_runs.inc
let f_high_top_ghz=f_run
echo "f_high_top_ghz = $&f_high_top_ghz"
.endc
.end
