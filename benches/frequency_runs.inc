* settled frequency at each band and code of run_band and run_code, with drift, swing and supply current
* picked by a mask, since ngspice can't index a vector of one run
* The deck sets method=trap; each run's step and stop come from frequency_step.inc.
let run_index=vector(length(run_band))
let f_run=0*run_index
let drift_run=0*run_index
let t_early=25n
let t_late=45n
let k=0
while k < length(run_band)
  let band_now=vecmax(run_band*(run_index=k))
  let code_now=vecmax(run_code*(run_index=k))
  alterparam band=$&band_now
  alterparam code=$&code_now
.include frequency_step.inc
  reset
  tran 10p $&tstop_now 0 $&tmax_now
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
.include read_oscillation.inc
  let f_run=f_run+f_ghz*(run_index=k)
  set run=$&k
  echo "run{$run}_ghz = $&f_ghz"
  echo "run{$run}_drift_pct = $&drift_pct"
  echo "run{$run}_swing_mvpp = $&swing_mvpp"
  meas tran supply avg i(v.xsources.vsupply) from=$&t_b1 to=$&t_b3
  let supply_ma=-supply*1e3
  echo "run{$run}_supply_ma = $&supply_ma"
  let drift_run=drift_run+drift_pct*(run_index=k)
  let k=k+1
end
let drift_max_pct=vecmax(drift_run)
echo "drift_max_pct = $&drift_max_pct"
