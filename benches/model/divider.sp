bogvco divider latency from the tap to the divided clock

.include corner.sp
.include kit_cells.sp

* supplies, with the bench's own logic on vddl_bench
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
vbench vddl_bench 0 {vddl}
vdrv vcc_drv 0 {vdd}

* tap buffer replica, 300 mV cml from a pulse source through 50 ohm
vclk_p base_p 0 pulse({vdd-1.0} {vdd-0.6} 0 30p 30p {0.5/fin-30p} {1/fin})
vclk_n base_n 0 pulse({vdd-0.6} {vdd-1.0} 0 30p 30p {0.5/fin-30p} {1/fin})
rsrc_p base_p drv_p 50
rsrc_n base_n drv_n 50
xq1 clk_n drv_p drv_tail 0 npn13G2 Nx=2
xq2 clk_p drv_n drv_tail 0 npn13G2 Nx=2
itail drv_tail 0 1m
xr1 vcc_drv clk_p 0 rppd w=2u l=2.04u m=1 b=0
xr2 vcc_drv clk_n 0 rppd w=2u l=2.04u m=1 b=0

* bias currents as the bias cell gives them
ib_div2 vcc ib_div2 20u
ib_div23 vcc ib_div23 20u
ib_c2c vcc ib_c2c 20u

* swallow count of N = 24 through kit buffers, align low and the reference held low
vs0 s0_src 0 0
vs1 s1_src 0 {vddl}
vs2 s2_src 0 0
xb0 s0 s0_src vddl_bench 0 sg13g2_buf_1
xb1 s1 s1_src vddl_bench 0 sg13g2_buf_1
xb2 s2 s2_src vddl_bench 0 sg13g2_buf_1
valign align 0 0
vref ref 0 0

* divider loaded by the detector's flop clock pin and its wire
.include divider_instance.sp
xload q q_n div q_n vddl_bench vddl_bench 0 sg13g2_dfrbp_1
xwire div 0 cparasitic c=8f

.options method=trap
.control
tran 5p 10.5n 0 5p
write divider.raw v(clk_p) v(clk_n) v(xdut.half_p) v(xdut.half_n) v(xdut.pre_p) v(xdut.pre_n) v(xdut.pre) v(div)
.endc
.end
