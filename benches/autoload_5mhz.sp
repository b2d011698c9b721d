autoload of the fixed pattern at 5 MHz: the sequencer's transistors from reset, 16 reads, each word taken at the second edge after its request

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include blown_bit.spice
.include fuse_array.spice
.include ../build/seq/autoload_seq.spice

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* chip inputs through a source impedance, edges of 0.5 ns; reset is released before the first clock edge
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 99.5n 200n)
vrst rst_src 0 pwl(0 0 2n 0 2.5n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
vread_en read_en 0 0
vaddr addr 0 0

* the sequencer's final netlist as transistors, reading words 0 to 15 back to back after reset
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
* this bench judges the reads only, so it runs at a largest step of 0.3 ns, where every read is the same as at the
* print step; the bitline peaks need 0.1 ns and are measured by the column bench. The reset release takes two edges
* of the 200 ns clock before en rises
tran 0.1n 4810n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data_valid) v(autoload_done) v(read_error)
.endc
.end
