blk_outbuf output buffer on the bias cell, enable toggled at 16 clock phases
.param freq=3.0g
.param period={1/freq}
.param hold={6.0625*period}
.param start={8*period}
.csparam period={period}
.csparam hold={hold}
.csparam start={start}
.param ramp=3n settle=2n release=20n grow=15n
.csparam ramp={ramp}
.csparam settle={settle}
.csparam release={release}
* a shunt on every node lets the operating point converge at fast, hot, low supply
.options method=trap rshunt=1e12

* supplies
vvcc vcc 0 {vdd}
vload vcc_load 0 {vdd}
vtap vcc_tap 0 {vdd}
vvddl vddl 0 {vddl}
vbuf vddl_buf 0 {vddl}

* bias cell on a supply of its own, its unused outputs on diodes like their blocks' mirrors
vbias vcc_bias 0 {vdd}
xbias vcc_bias vddl 0 vddl vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib bias
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u ng=2
xload_vtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=13.4u l=2u ng=16
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* tap buffer replica, 300 mV CML
vclk_p base_p 0 pulse(1.45 1.75 0 20p 20p {period/2-20p} {period})
vclk_n base_n 0 pulse(1.75 1.45 0 20p 20p {period/2-20p} {period})
rsrc_p base_p drv_p 50
rsrc_n base_n drv_n 50
xq1 tap_n drv_p tap_tail 0 npn13G2 Nx=1
xq2 tap_p drv_n tap_tail 0 npn13G2 Nx=1
itap tap_tail 0 600u
xr1 vcc_tap tap_p 0 rppd w=0.5u l=0.70u m=1 b=0
xr2 vcc_tap tap_n 0 rppd w=0.5u l=0.70u m=1 b=0
ctap_p tap_p 0 20f
ctap_n tap_n 0 20f

* enable through a kit buffer, 16 edges stepping by 1/16 period
ven en_src 0 pulse(0 {vddl} {start} 100p 100p {hold-100p} {2*hold})
xen en en_src vddl_buf 0 sg13g2_buf_1

xdut vcc vddl 0 tap_p tap_n en vddl ib clk_p clk_n outbuf

* 50 ohm to vcc per side and the pad
rload_p clk_p vcc_load 50
rload_n clk_n vcc_load 50
cpad_p clk_p 0 0.3p
cpad_n clk_n 0 0.3p

* power-up copy: supplies ramped from 0, tap clock growing, en low, rst_n low until release
vvcc2 vcc2 0 pwl(0 0 {ramp} {vdd})
vvddl2 vddl2 0 pwl(0 0 {ramp} {vddl})
vrst2 rst2 0 pwl(0 0 {release} 0 {release+100p} {vddl})
ven2 en2 0 0

* the bias line alone takes about 0.7 us to charge from 20 uA, so this copy's line follows the
* first copy's settled line, scaled by the ramp
bib2 ib2 0 v = v(ib)*min(time/{ramp}, 1)

* tap replica whose swing grows over grow, as the ring starts
bclk2_p base2_p 0 v = max(v(vcc2) - 0.9 + 0.15*min(time/{grow}, 1)*tanh(4*sin({2*3.14159265*freq}*time)), 0)
bclk2_n base2_n 0 v = max(v(vcc2) - 0.9 - 0.15*min(time/{grow}, 1)*tanh(4*sin({2*3.14159265*freq}*time)), 0)
rsrc2_p base2_p drv2_p 50
rsrc2_n base2_n drv2_n 50
xq3 tap2_n drv2_p tap2_tail 0 npn13G2 Nx=1
xq4 tap2_p drv2_n tap2_tail 0 npn13G2 Nx=1
itap2 tap2_tail 0 pwl(0 0 {ramp} 600u)
xr3 vcc2 tap2_p 0 rppd w=0.5u l=0.70u m=1 b=0
xr4 vcc2 tap2_n 0 rppd w=0.5u l=0.70u m=1 b=0
ctap2_p tap2_p 0 20f
ctap2_n tap2_n 0 20f

xdut2 vcc2 vddl2 0 tap2_p tap2_n en2 rst2 ib2 clk2_p clk2_n outbuf
rload2_p clk2_p vcc2 50
rload2_n clk2_n vcc2 50
cpad2_p clk2_p 0 0.3p
cpad2_n clk2_n 0 0.3p

.control
let tstep = period/50
let tstop = start + 15*hold + 5*period
tran $&tstep $&tstop 0 $&tstep

* zero crossings of clk_p - clk_n
let vd = v(clk_p) - v(clk_n)
let stamp = time
let points = length(vd)
let tfirst = start
let bursts = 0
let last = -1
let narrowest = 1
let high = 1
let low = -1
let k = 1
while k < points
  if stamp[k] > tfirst
    if (vd[k-1] < 0 & vd[k] >= 0) | (vd[k-1] >= 0 & vd[k] < 0)
      let cross = stamp[k-1] + (stamp[k] - stamp[k-1]) * vd[k-1] / (vd[k-1] - vd[k])
      if last > 0
        let width = cross - last
        if width < narrowest
          let narrowest = width
        end
        if width > 2*period
          let bursts = bursts + 1
        else
          let middle = (cross + last)/2
          let j = k
          while stamp[j] > middle
            let j = j - 1
          end
          if vd[k] < 0 & vd[j] < high
            let high = vd[j]
          end
          if vd[k] >= 0 & vd[j] > low
            let low = vd[j]
          end
        end
      else
        let bursts = 1
      end
      let last = cross
    end
  end
  let k = k + 1
end

* every enable must give one burst, and a disabled output must rest with clk_p low
let resting = vd[points-1]
if bursts <> 8 | resting > -0.1
  echo error: expected 8 bursts ending low, saw $&bursts bursts, final vd $&resting
  let narrowest = 0
end

* swing is the smallest settled level, taken halfway through each pulse
let min_pulse_frac = narrowest/period
let swing_mvpp = 1000*(high - low)
let icc = -1000*(i(vvcc) + i(vload))
meas tran supply_ma avg icc from=$&start to=$&tstop

* power-up copy: highest clk_p - clk_n while rst_n is low and after it rises, against the rest
let valid = ramp + settle
let vd2 = 1000*(v(clk2_p) - v(clk2_n))
meas tran vd2_reset max vd2 from=$&valid to=$&release > /dev/null
meas tran vd2_released max vd2 from=$&release to=$&tstop > /dev/null
meas tran vd2_rest find vd2 at=$&tstop > /dev/null
let powerup_vd_max_mv_reset = vd2_reset
let powerup_vd_max_mv_released = vd2_released
let powerup_vd_rest_mv = vd2_rest
let top = vd2_reset
if vd2_released > top
  let top = vd2_released
end
let powerup_excursion_mv = top - vd2_rest
print min_pulse_frac swing_mvpp powerup_vd_max_mv_reset powerup_vd_max_mv_released powerup_vd_rest_mv powerup_excursion_mv
.endc
.end
