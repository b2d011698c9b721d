access time from the clock edge to data valid: wake from power-down, reads of word 0 and word 1

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include blown_bit.spice
.include fuse_array.spice

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
.param iref=10u
iiref vbias iref {iref}

* control inputs through a source impedance, edges of 0.5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
vrd rd_src 0 pwl(0 0 180n 0 180.5n {vdd} 280n {vdd} 280.5n 0)
va0 a0_src 0 pulse(0 {vdd} 230n 0.5n 0.5n 49.5n 100n)
va1 a1_src 0 0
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

* half supply, for the measure thresholds
vhalf half 0 {vdd/2}
rhalf half 0 1meg

.control
save v(half) v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
* at a largest step of 0.3 ns the valid latch of the timer set itself at the clock edge before the first read at ff,
* 1.98 V, 125 C on the drawn channel, which the print step does not do; at 0.2 ns every read is as at the print step
* at the ten sign-off points, with access_ns at most 0.2 ns later
* the run ends just after the edge at 305 ns, at which the second word is taken
tran 0.1n 310n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* reads start at the 5th and 6th rising clock edges (205 ns and 255 ns)
let threshold = v(half)[0]
meas tran access_first trig v(clk) val=$&threshold rise=5 targ v(dvalid) val=$&threshold rise=1
meas tran access_second trig v(clk) val=$&threshold rise=6 targ v(dvalid) val=$&threshold rise=2
let access_ns = access_first * 1e9
if access_second > access_first
  let access_ns = access_second * 1e9
end
print access_ns
.endc
.end
