* ============================================================================
* host.spice : clock, reset and control pins from the host
* ============================================================================
* Every testbench defines the host rail VHOST. A testbench that releases
* RST_N later sets its own trst after including this file, because the last
* .param wins.

.param trst     = 0.2u
.param tclk     = 100n
.param lc_class = {cload <= 10.001p ? 0 : cload <= 100.01p ? 1 : cload <= 1.0001n ? 2 : 3}
.param lc1_bit  = {floor(lc_class / 2)}
.param lc0_bit  = {lc_class - 2 * floor(lc_class / 2)}

* ----------------------------------------------------------------------------
* Clock burst and reset
* ----------------------------------------------------------------------------
* Five cycles after RST_N is released, one more than ctrl needs. Every edge
* carries a point each 0.2 ns. The points are breakpoints, which hold the
* step down while the flops switch, because with coarse steps ngspice can
* show a kit flop taking data on the wrong edge.
* The dc values (RST_N high, CLK low) are the settled state, which ngspice
* takes for every operating point, a transient's included.
vclk_unit  clk_unit  0  dc 0 pwl(0 0
+  48n 0  48.2n 0.1  48.4n 0.2  48.6n 0.3  48.8n 0.4  49n 0.5  49.2n 0.6  49.4n 0.7  49.6n 0.8  49.8n 0.9  50n 1  98n 1  98.2n 0.9  98.4n 0.8  98.6n 0.7  98.8n 0.6  99n 0.5  99.2n 0.4  99.4n 0.3  99.6n 0.2  99.8n 0.1  100n 0
+  148n 0  148.2n 0.1  148.4n 0.2  148.6n 0.3  148.8n 0.4  149n 0.5  149.2n 0.6  149.4n 0.7  149.6n 0.8  149.8n 0.9  150n 1  198n 1  198.2n 0.9  198.4n 0.8  198.6n 0.7  198.8n 0.6  199n 0.5  199.2n 0.4  199.4n 0.3  199.6n 0.2  199.8n 0.1  200n 0
+  248n 0  248.2n 0.1  248.4n 0.2  248.6n 0.3  248.8n 0.4  249n 0.5  249.2n 0.6  249.4n 0.7  249.6n 0.8  249.8n 0.9  250n 1  298n 1  298.2n 0.9  298.4n 0.8  298.6n 0.7  298.8n 0.6  299n 0.5  299.2n 0.4  299.4n 0.3  299.6n 0.2  299.8n 0.1  300n 0
+  348n 0  348.2n 0.1  348.4n 0.2  348.6n 0.3  348.8n 0.4  349n 0.5  349.2n 0.6  349.4n 0.7  349.6n 0.8  349.8n 0.9  350n 1  398n 1  398.2n 0.9  398.4n 0.8  398.6n 0.7  398.8n 0.6  399n 0.5  399.2n 0.4  399.4n 0.3  399.6n 0.2  399.8n 0.1  400n 0
+  448n 0  448.2n 0.1  448.4n 0.2  448.6n 0.3  448.8n 0.4  449n 0.5  449.2n 0.6  449.4n 0.7  449.6n 0.8  449.8n 0.9  450n 1  498n 1  498.2n 0.9  498.4n 0.8  498.6n 0.7  498.8n 0.6  499n 0.5  499.2n 0.4  499.4n 0.3  499.6n 0.2  499.8n 0.1  500n 0
+ ) td={trst}
vrst_unit  rst_unit  0  dc 1 pwl(0 0 {trst} 0
+  {trst + 0.4n} 0.2  {trst + 0.8n} 0.4  {trst + 1.2n} 0.6
+  {trst + 1.6n} 0.8  {trst + 2n} 1)

* drivers
bclk   clk_drv   0  v = v(vhost) * v(clk_unit)
brst   rst_drv   0  v = v(vhost) * v(rst_unit)
blc0   lc0_drv   0  v = v(vhost) * {lc0_bit}
blc1   lc1_drv   0  v = v(vhost) * {lc1_bit}
bline  line_drv  0  v = v(vhost) * {line}
rclk   clk_drv   clk    100
rrst   rst_drv   rst_n  100
rlc0   lc0_drv   lc0    100
rlc1   lc1_drv   lc1    100
rline  line_drv  line   100

* expected code, 1 for each net of ctrl that the request sets high
vcode0     code0     0  {lc_class == 0 ? 1 : 0}
vcode1     code1     0  {lc_class == 1 ? 1 : 0}
vcode2     code2     0  {lc_class == 2 ? 1 : 0}
vcode3     code3     0  {lc_class == 3 ? 1 : 0}
vcoderng   code_rng  0  {line}
