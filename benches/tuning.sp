dawnlock end-code frequencies, varactor at mid-control
.param band=0 code=0

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls at the run's code; enable, loads and a large kick, since only the settled frequency is
* measured here
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
.include dl_vco_kicked.inc

* trapezoidal steps, bounded from each code's period in frequency_step.inc
.options method=trap

.control
save xvco.tank_p xvco.tank_n i(v.xsources.vsupply)

* one run a band and code, the end codes first
compose run_band values 0 0 1 1
compose run_code values 0 255 0 127
.include frequency_runs.inc

let f_low_top_ghz=f_run[0]
let f_low_bottom_ghz=f_run[1]
let f_high_top_ghz=f_run[2]
let f_high_bottom_ghz=f_run[3]
echo "f_low_top_ghz = $&f_low_top_ghz"
echo "f_low_bottom_ghz = $&f_low_bottom_ghz"
echo "f_high_top_ghz = $&f_high_top_ghz"
echo "f_high_bottom_ghz = $&f_high_bottom_ghz"
.endc
.end
