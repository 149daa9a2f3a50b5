bogvco filter bench: loop filter impedance, resistor, capacitors, zero and phase lead

.include %HEADER%
.include %NETLIST%

.param vhold={0.6*vdd} fzero=1e6 fhigh=100e6
.csparam fzero={fzero} fhigh={fhigh}

* filter held near vmid, its admittance is the source's current reversed
vin vctrl 0 dc {vhold} ac 1
xlpf vctrl 0 lpf

.control
ac dec 50 1k 1g
let y = -i(vin)
let w = 2*pi*frequency
let y_re = real(y)
let y_im = imag(y)

* c1 + c2 from the lowest point
let c_total = imag(y[0])/w[0]

* c2 at fhigh, less the series branch's rest there, then r and c1 at fzero
meas ac yhigh find y_im at=$&fhigh > /dev/null
meas ac ylow_re find y_re at=$&fzero > /dev/null
meas ac ylow_im find y_im at=$&fzero > /dev/null
let c2 = yhigh/(2*pi*$&fhigh)
let wz = 2*pi*$&fzero
let repeat = 0
while repeat < 3
  let series_re = ylow_re/(ylow_re^2 + (ylow_im - wz*c2)^2)
  let series_im = -(ylow_im - wz*c2)/(ylow_re^2 + (ylow_im - wz*c2)^2)
  let r = series_re
  let c1 = -1/(wz*series_im)
  let wh = 2*pi*$&fhigh
  let c2 = yhigh/wh - c1/(1 + (wh*r*c1)^2)
  let repeat = repeat + 1
end

* phase lead of the impedance over an integrator
let lead = 90 - cph(y)*180/pi
let peak_lead_deg = vecmax(lead)

let r_kohm = r/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c_total_pf = c_total*1e12
let zero_khz = 1/(2*pi*r*c1)/1e3
let pole_mhz = (c1 + c2)/(2*pi*r*c1*c2)/1e6
let cap_ratio = c1/c2
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c_total_pf = $&c_total_pf"
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
echo "cap_ratio = $&cap_ratio"
echo "peak_lead_deg = $&peak_lead_deg"
.endc

.end
