bogvco ecl inverter noise current at bias points across the cycle

.include corner.sp

* supplies, the tail line and band switches held at the ring's levels
vcc vcc 0 {vdd}
vin_p in_p 0 dc {vhigh} ac 1
vin_n in_n 0 {vlow}
vtl vtail 0 {vtail}
vh0 band0_hb 0 {hb0}
vh1 band1_hb 0 {hb1}
vh2 band2_hb 0 {hb2}

xdut vcc 0 in_p in_n vtail band0_hb band1_hb band2_hb out_p out_n ecl_inv

* differential short across the outputs, its current read across 1 ohm
vsense out_p short 0
csense short out_n 1
hsense sense 0 vsense 1

* 1 Tohm from every node lets the operating points converge at ss
.options rshunt=1e12
.control
* bias points
.endc
.end
