* tank admittance and noise at one code, core enabled, with the gm of the pair device named by $gm_vector, the
* sweeps by $fmin, $fmax, $noise_from and $noise_to, and the gate runs by $gate_runs (set by the script)
ven en 0 {vdd}
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
xvco vdd 0 ibias vtune vdd en 0 band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
iac xvco.tank_n xvco.tank_p dc 0 ac 1

* each varactor gate against vtune, and the two together, which is what moves the frequency
egate_p gate_p 0 xvco.xtune.vg_p vtune 1
egate_n gate_n 0 xvco.xtune.vg_n vtune 1
egates gates gate_p xvco.xtune.vg_n vtune 1

* a current into one gate shifts both gates' bias for their sensitivity
igate 0 xvco.xtune.vg_p dc 0

.control
op
let gm=$gm_vector
set gm_text=$&gm
ac lin 801 $fmin $fmax
let y=1/(v(xvco.tank_p)-v(xvco.tank_n))
let yi=imag(y)
let yr=real(y)
meas ac f0 when yi=0 cross=1
meas ac g0 find yr when yi=0 cross=1
let fa=f0*0.99
let fb=f0*1.01
meas ac ya find yi at=$&fa
meas ac yb find yi at=$&fb
* dB/dw is twice the capacitance at resonance
let cdiff=(yb-ya)/(2*pi*(fb-fa))/2
echo "small $&f0 $&g0 $gm_text $&cdiff"

* each device's share of the noise goes to a raw file
noise v(xvco.tank_p,xvco.tank_n) iac lin 3 $noise_from $noise_to 1
setplot noise1
print inoise_spectrum
set filetype=ascii
write $rawfile

if $gate_runs = 1
  * gate noise at 1 MHz, one raw file an output
  foreach output gate_p gate_n gates
    noise v($output) iac lin 1 1meg 1meg 1
    write {$output}.raw
  end

  * half a microamp into gate p either way, printed rather than echoed, since echo keeps six digits
  alter igate dc=0.5u
  op
  let up_p=v(xvco.xtune.vg_p)
  let up_n=v(xvco.xtune.vg_n)
  print up_p
  print up_n
  ac lin 801 $fmin $fmax
  let yi=imag(1/(v(xvco.tank_p)-v(xvco.tank_n)))
  meas ac f_up when yi=0 cross=1
  print f_up
  alter igate dc=-0.5u
  op
  let down_p=v(xvco.xtune.vg_p)
  let down_n=v(xvco.xtune.vg_n)
  print down_p
  print down_n
  ac lin 801 $fmin $fmax
  let yi=imag(1/(v(xvco.tank_p)-v(xvco.tank_n)))
  meas ac f_down when yi=0 cross=1
  print f_down
end
.endc
