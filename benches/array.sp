array read of the fixed pattern: wake from power-down, 16 reads at 20 MHz

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include blown_bit.spice
.include fuse_array.spice

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* control inputs through a source impedance, edges of 0.5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
vrd rd_src 0 pwl(0 0 180n 0 180.5n {vdd} 980n {vdd} 980.5n 0)
va0 a0_src 0 pulse(0 {vdd} 230n 0.5n 0.5n 49.5n 100n)
va1 a1_src 0 pulse(0 {vdd} 280n 0.5n 0.5n 99.5n 200n)
va2 a2_src 0 pulse(0 {vdd} 380n 0.5n 0.5n 199.5n 400n)
va3 a3_src 0 pulse(0 {vdd} 580n 0.5n 0.5n 399.5n 800n)
rclk clk_src clk 100
ren en_src en 100
rrd rd_src rd 100
ra0 a0_src a0 100
ra1 a1_src a1 100
ra2 a2_src a2 100
ra3 a3_src a3 100

xcore iref en rd clk a0 a1 a2 a3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss fuse_core
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss fuse_array

* sequencer inputs as load
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdvalid dvalid 0 5f

.control
save v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
* this bench judges the reads only, so it runs at a largest step of 0.3 ns, where every read is the same as at the
* print step; the bitline peaks need 0.1 ns and are measured by the column bench
tran 0.1n 1010n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
