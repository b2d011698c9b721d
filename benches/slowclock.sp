slow clock read: wake from power-down, reads of word 1 and word 2 at 5 MHz, so dout and dvalid must hold to the next edge

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include blown_bit.spice
.include fuse_array.spice

* device bypass, with which both reads came out alike at tt and ss
.option bypass=1

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* control inputs through a source impedance, edges of 0.5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 99.5n 200n)
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
vrd rd_src 0 pwl(0 0 105n 0 105.5n {vdd} 505n {vdd} 505.5n 0)
va0 a0_src 0 pwl(0 0 105n 0 105.5n {vdd} 305n {vdd} 305.5n 0)
va1 a1_src 0 pwl(0 0 305n 0 305.5n {vdd})
va2 a2_src 0 0
va3 a3_src 0 0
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
* the second word is taken at the edge at 605 ns
tran 0.1n 610n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
