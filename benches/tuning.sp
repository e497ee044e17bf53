dawnlock end-code frequencies, varactor at mid-control
.param band=0 code=0

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls at the run's code; enable, loads and a large kick, since only the settled frequency is
* measured here
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n i(v.xsources.vsupply)

* one run a band and code, the end codes first
compose run_band values 0 0 1 1
compose run_code values 0 255 0 127
let f_run=vector(length(run_band))
let drift_run=vector(length(run_band))
let t_early=25n
let t_late=45n
let k=0
while k < length(run_band)
  let band_now=run_band[k]
  let code_now=run_code[k]
  alterparam band=$&band_now
  alterparam code=$&code_now
  reset
  tran 10p 58n
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
.include read_oscillation.inc
  let f_run[k]=f_ghz
  set run=$&k
  echo "run{$run}_ghz = $&f_ghz"
  echo "run{$run}_drift_pct = $&drift_pct"
  echo "run{$run}_swing_mvpp = $&swing_mvpp"
  meas tran supply avg i(v.xsources.vsupply) from=$&t_b1 to=$&t_b3
  let supply_ma=-supply*1e3
  echo "run{$run}_supply_ma = $&supply_ma"
  let drift_run[k]=drift_pct
  let k=k+1
end

let f_low_top_ghz=f_run[0]
let f_low_bottom_ghz=f_run[1]
let f_high_top_ghz=f_run[2]
let f_high_bottom_ghz=f_run[3]
echo "f_low_top_ghz = $&f_low_top_ghz"
echo "f_low_bottom_ghz = $&f_low_bottom_ghz"
echo "f_high_top_ghz = $&f_high_top_ghz"
echo "f_high_bottom_ghz = $&f_high_bottom_ghz"
let drift_max_pct=vecmax(drift_run)
echo "drift_max_pct = $&drift_max_pct"
.endc
.end
