* tank admittance and noise at one code, core enabled, with the gm of the pair device named by $gm_vector (set by the script)
ven en 0 {vdd}
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band=0 code={code}
xvco vdd 0 ibias vtune en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
iac xvco.tank_n xvco.tank_p dc 0 ac 1

.control
op
let gm=$gm_vector
set gm_text=$&gm
ac lin 801 1.8g 3.4g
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
noise v(xvco.tank_p,xvco.tank_n) iac lin 3 2.2g 2.7g 1
setplot noise1
print inoise_spectrum
set filetype=ascii
write $rawfile
.endc
