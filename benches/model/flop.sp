bogvco kit flip-flop clock to output with its load

.include corner.sp
.include kit_cells.sp

* supplies
vddl vddl 0 {vddl}

* reference through 50 ohm into a kit buffer, as the logic's clock
vclk clk_source 0 pulse(0 {vddl} 1n 100p 100p 3.9n 8n)
rclk clk_source clk_in 50
xbuf clk clk_in vddl 0 sg13g2_buf_1

* flop toggling on every rising edge, cleared for the first 0.5 ns
vrst rst_source 0 pwl(0 0 0.5n 0 0.6n {vddl})
xflop q q_n clk q_n rst_source vddl 0 sg13g2_dfrbp_1

* load: an inverter input as in the detector's clr and 10 fF of routing
xload load_out q vddl 0 sg13g2_inv_1
xwire q 0 cparasitic c=10f

.options method=trap
.control
tran 5p 34n
write flop.raw v(clk) v(q)
.endc
.end
