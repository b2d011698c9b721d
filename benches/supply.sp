supply current: the sequencer's autoload from reset of an all-intact array at 20 MHz, then power-down with the clock still running

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include fuse_array_intact.spice
.include ../build/seq/autoload_seq.spice

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* chip inputs through a source impedance, edges of 0.5 ns; reset is released before the first clock edge
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
vrst rst_src 0 pwl(0 0 2n 0 2.5n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
vread_en read_en 0 0
vaddr addr 0 0

* the sequencer as transistors, on the macro's supply, so that its leakage is in the power-down current
xsequencer clk rst_n read_en addr addr addr addr data0 data1 data2 data3 data4 data5 data6 data7 data_valid
+ autoload_done read_error en rd a0 a1 a2 a3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss autoload_seq

xcore iref en rd clk a0 a1 a2 a3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss fuse_core
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss fuse_array

* chip logic as load
cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cdata_valid data_valid 0 5f
cautoload_done autoload_done 0 5f
cread_error read_error 0 5f

.control
save v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data_valid) v(autoload_done) v(read_error)
+ v(en) v(iref) i(vdd)
* a largest step of 0.5 ns moves the read and power-down currents by 2% to 4%
tran 0.1n 2700n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data_valid) v(autoload_done) v(read_error)

* words 4 to 9 start at 455 to 705 ns; the mean over two whole read cycles
meas tran idd_read avg i(vdd) from=505n to=605n
let idd_read_ma = -idd_read * 1e3
print idd_read_ma
* the sequencer lowers en at about 1060 ns; the leakage at ff, 125 C rises for about 1.5 us after that, so the
* current is read from 1.5 us on
meas tran en_fall when v(en)={vdd / 2} fall=1
meas tran idd_pd avg i(vdd) from=2600n to=2700n
let idd_pd_ua = -idd_pd * 1e6
print idd_pd_ua
meas tran iref_pd_v avg v(iref) from=2600n to=2700n
.endc
.end
