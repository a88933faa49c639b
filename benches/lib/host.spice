* ============================================================================
* host.spice : clock, reset and control pins from the host
* ============================================================================
* The host drives from its own rail VHOST, which each testbench defines, with
* 2 ns edges through 100 ohm. RST_N is released at trst, and CLK runs at
* 10 MHz (tclk, written into the waveform below) for nine edges after the
* release, then stops low and ctrl holds.
* The dc values are the settled state (RST_N high, CLK low). ngspice takes
* them for every operating point, a transient's included; the waveforms then
* start with RST_N low, so a transient resets ctrl at its start.
* A testbench that releases RST_N later sets its own trst after including
* this file, because the last .param wins.

.param trst     = 0.5u
.param tclk     = 100n
.param lc_class = {cload <= 10.001p ? 0 : cload <= 100.01p ? 1 : cload <= 1.0001n ? 2 : 3}
.param lc1_bit  = {floor(lc_class / 2)}
.param lc0_bit  = {lc_class - 2 * floor(lc_class / 2)}

* unit waveforms
* Fourteen clock cycles, the first five before RST_N is released. Each 2 ns
* edge carries a point every 0.2 ns. The points are breakpoints, which hold
* the time step down while the flops switch: with coarse steps ngspice can
* show a kit flop taking data on the wrong edge. After the last cycle CLK
* stays low and ctrl holds.
vclk_unit  clk_unit  0  dc 0 pwl(0 0
+  48n 0  48.2n 0.1  48.4n 0.2  48.6n 0.3  48.8n 0.4  49n 0.5  49.2n 0.6  49.4n 0.7  49.6n 0.8  49.8n 0.9  50n 1  98n 1  98.2n 0.9  98.4n 0.8  98.6n 0.7  98.8n 0.6  99n 0.5  99.2n 0.4  99.4n 0.3  99.6n 0.2  99.8n 0.1  100n 0
+  148n 0  148.2n 0.1  148.4n 0.2  148.6n 0.3  148.8n 0.4  149n 0.5  149.2n 0.6  149.4n 0.7  149.6n 0.8  149.8n 0.9  150n 1  198n 1  198.2n 0.9  198.4n 0.8  198.6n 0.7  198.8n 0.6  199n 0.5  199.2n 0.4  199.4n 0.3  199.6n 0.2  199.8n 0.1  200n 0
+  248n 0  248.2n 0.1  248.4n 0.2  248.6n 0.3  248.8n 0.4  249n 0.5  249.2n 0.6  249.4n 0.7  249.6n 0.8  249.8n 0.9  250n 1  298n 1  298.2n 0.9  298.4n 0.8  298.6n 0.7  298.8n 0.6  299n 0.5  299.2n 0.4  299.4n 0.3  299.6n 0.2  299.8n 0.1  300n 0
+  348n 0  348.2n 0.1  348.4n 0.2  348.6n 0.3  348.8n 0.4  349n 0.5  349.2n 0.6  349.4n 0.7  349.6n 0.8  349.8n 0.9  350n 1  398n 1  398.2n 0.9  398.4n 0.8  398.6n 0.7  398.8n 0.6  399n 0.5  399.2n 0.4  399.4n 0.3  399.6n 0.2  399.8n 0.1  400n 0
+  448n 0  448.2n 0.1  448.4n 0.2  448.6n 0.3  448.8n 0.4  449n 0.5  449.2n 0.6  449.4n 0.7  449.6n 0.8  449.8n 0.9  450n 1  498n 1  498.2n 0.9  498.4n 0.8  498.6n 0.7  498.8n 0.6  499n 0.5  499.2n 0.4  499.4n 0.3  499.6n 0.2  499.8n 0.1  500n 0
+  548n 0  548.2n 0.1  548.4n 0.2  548.6n 0.3  548.8n 0.4  549n 0.5  549.2n 0.6  549.4n 0.7  549.6n 0.8  549.8n 0.9  550n 1  598n 1  598.2n 0.9  598.4n 0.8  598.6n 0.7  598.8n 0.6  599n 0.5  599.2n 0.4  599.4n 0.3  599.6n 0.2  599.8n 0.1  600n 0
+  648n 0  648.2n 0.1  648.4n 0.2  648.6n 0.3  648.8n 0.4  649n 0.5  649.2n 0.6  649.4n 0.7  649.6n 0.8  649.8n 0.9  650n 1  698n 1  698.2n 0.9  698.4n 0.8  698.6n 0.7  698.8n 0.6  699n 0.5  699.2n 0.4  699.4n 0.3  699.6n 0.2  699.8n 0.1  700n 0
+  748n 0  748.2n 0.1  748.4n 0.2  748.6n 0.3  748.8n 0.4  749n 0.5  749.2n 0.6  749.4n 0.7  749.6n 0.8  749.8n 0.9  750n 1  798n 1  798.2n 0.9  798.4n 0.8  798.6n 0.7  798.8n 0.6  799n 0.5  799.2n 0.4  799.4n 0.3  799.6n 0.2  799.8n 0.1  800n 0
+  848n 0  848.2n 0.1  848.4n 0.2  848.6n 0.3  848.8n 0.4  849n 0.5  849.2n 0.6  849.4n 0.7  849.6n 0.8  849.8n 0.9  850n 1  898n 1  898.2n 0.9  898.4n 0.8  898.6n 0.7  898.8n 0.6  899n 0.5  899.2n 0.4  899.4n 0.3  899.6n 0.2  899.8n 0.1  900n 0
+  948n 0  948.2n 0.1  948.4n 0.2  948.6n 0.3  948.8n 0.4  949n 0.5  949.2n 0.6  949.4n 0.7  949.6n 0.8  949.8n 0.9  950n 1  998n 1  998.2n 0.9  998.4n 0.8  998.6n 0.7  998.8n 0.6  999n 0.5  999.2n 0.4  999.4n 0.3  999.6n 0.2  999.8n 0.1  1000n 0
+  1048n 0  1048.2n 0.1  1048.4n 0.2  1048.6n 0.3  1048.8n 0.4  1049n 0.5  1049.2n 0.6  1049.4n 0.7  1049.6n 0.8  1049.8n 0.9  1050n 1  1098n 1  1098.2n 0.9  1098.4n 0.8  1098.6n 0.7  1098.8n 0.6  1099n 0.5  1099.2n 0.4  1099.4n 0.3  1099.6n 0.2  1099.8n 0.1  1100n 0
+  1148n 0  1148.2n 0.1  1148.4n 0.2  1148.6n 0.3  1148.8n 0.4  1149n 0.5  1149.2n 0.6  1149.4n 0.7  1149.6n 0.8  1149.8n 0.9  1150n 1  1198n 1  1198.2n 0.9  1198.4n 0.8  1198.6n 0.7  1198.8n 0.6  1199n 0.5  1199.2n 0.4  1199.4n 0.3  1199.6n 0.2  1199.8n 0.1  1200n 0
+  1248n 0  1248.2n 0.1  1248.4n 0.2  1248.6n 0.3  1248.8n 0.4  1249n 0.5  1249.2n 0.6  1249.4n 0.7  1249.6n 0.8  1249.8n 0.9  1250n 1  1298n 1  1298.2n 0.9  1298.4n 0.8  1298.6n 0.7  1298.8n 0.6  1299n 0.5  1299.2n 0.4  1299.4n 0.3  1299.6n 0.2  1299.8n 0.1  1300n 0
+  1348n 0  1348.2n 0.1  1348.4n 0.2  1348.6n 0.3  1348.8n 0.4  1349n 0.5  1349.2n 0.6  1349.4n 0.7  1349.6n 0.8  1349.8n 0.9  1350n 1  1398n 1  1398.2n 0.9  1398.4n 0.8  1398.6n 0.7  1398.8n 0.6  1399n 0.5  1399.2n 0.4  1399.4n 0.3  1399.6n 0.2  1399.8n 0.1  1400n 0
+  ) td={trst - 5 * tclk}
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
