array read of the fixed pattern: fuse_core driven from its ports with the sequencer's autoload timing, 16 reads at 20 MHz

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include blown_bit.spice
.include fuse_array.spice

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* the sequencer's outputs as sources: en at the first edge, four wake cycles, then words 0 to 15 requested back to
* back from the edge at 205 ns, and rd and en fall after the edges that start and take word 15; each output crosses
* half the supply 1 ns after its clock edge, about the latest that the sequencer's transistors move them (1.0 ns to
* 1.2 ns at ss, 1.60 V, -40 C and 0.55 ns at tt in the sign-off run on commit 4285852)
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 6n 0 6.5n {vdd} 1056n {vdd} 1056.5n 0)
vrd rd_src 0 pwl(0 0 206n 0 206.5n {vdd} 1006n {vdd} 1006.5n 0)
va0 a0_src 0 pulse(0 {vdd} 256n 0.5n 0.5n 49.5n 100n 8)
va1 a1_src 0 pulse(0 {vdd} 306n 0.5n 0.5n 99.5n 200n 4)
va2 a2_src 0 pulse(0 {vdd} 406n 0.5n 0.5n 199.5n 400n 2)
va3 a3_src 0 pulse(0 {vdd} 606n 0.5n 0.5n 399.5n 800n 1)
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

* device bypass, with which every read at every point of the bench is the same as without it
.option bypass=1

.control
save v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
* word 15 is taken at the edge at 1055 ns, and the checker samples dvalid 0.5 ns after it
tran 0.1n 1058n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
