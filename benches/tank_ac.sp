* tank admittance at each point of $points, a value of the parameter named by $swept, core enabled, with the gm of
* the pair device named by $gm_vector (all set by the script)
ven en 0 {vdd}
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code} vt={vt}
xvco vdd 0 ibias vtune vdd en 0 band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
iac xvco.tank_n xvco.tank_p dc 0 ac 1

.control
foreach point $points
  alterparam $swept=$point
  reset
  op
  let gm=$gm_vector
  set gm_text=$&gm
  ac lin $ac_points $fmin $fmax
  let y=1/(v(xvco.tank_p)-v(xvco.tank_n))
  let yi=imag(y)
  let yr=real(y)
  meas ac f0 when yi=0 cross=1
  meas ac g0 find yr when yi=0 cross=1
  echo "row $point $&f0 $&g0 $gm_text"
  if $?spectra
    wrdata spectrum_$point yr yi
  end
end
.endc
