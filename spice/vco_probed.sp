* bogvco oscillator of spice/vco.sp with the supply of each part on a port of its own, for the
* power bench's current probes; the power bench checks it against spice/vco.sp
.subckt vco_probed vcc_ring vcc_tap vcc_dac vddl_dac vcc_converter gnd vctrl vmid band0 band1 band2
+ ib_dac ib_vtoc tap_p tap_n rst_n preset
xdac vcc_dac vddl_dac gnd band0 band1 band2 ib_dac vtail band0_hb band1_hb band2_hb preset band_dac
xconv vcc_converter gnd vctrl vmid ib_vtoc cx cy rst_n vtoc

* ring, each ecl_inv inverts
xcomb vcc_ring gnd x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb z_p z_n combiner
xinv5 vcc_ring gnd z_p z_n vtail band0_hb band1_hb band2_hb a_p a_n ecl_inv
xinv1 vcc_ring gnd a_p a_n vtail band0_hb band1_hb band2_hb b_p b_n ecl_inv
xinv2 vcc_ring gnd b_p b_n vtail band0_hb band1_hb band2_hb y_p y_n ecl_inv
xinv3 vcc_ring gnd y_p y_n vtail band0_hb band1_hb band2_hb d_p d_n ecl_inv
xinv4 vcc_ring gnd d_p d_n vtail band0_hb band1_hb band2_hb x_p x_n ecl_inv

* tap buffer after inverter 4
xtap vcc_tap gnd x_p x_n vtail band0_hb band1_hb band2_hb tap_p tap_n ecl_inv

* routing between the cells, 0.1 fF/um
xw_vtail vtail gnd cparasitic c=30f
xw_band0_hb band0_hb gnd cparasitic c=30f
xw_band1_hb band1_hb gnd cparasitic c=30f
xw_band2_hb band2_hb gnd cparasitic c=30f
xw_cx cx gnd cparasitic c=5f
xw_cy cy gnd cparasitic c=5f
xw_rst_n rst_n gnd cparasitic c=10f
xw_preset preset gnd cparasitic c=10f
.ends
