supply current: the macro in power-down from reset, then the sequencer's autoload of an all-intact array at 20 MHz and its power-down with the clock still running

.include ../cells/sense_channel.spice
.include ../cells/fuse_core.spice
.include fuse_array_intact.spice
.include ../build/seq/autoload_seq.spice

* supplies and reference current; the sequencer has a supply source of its own, so that each part's current is
* read in the window where it has settled
vdd vdd 0 {vdd}
vsequencer vdd_sequencer 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* chip inputs through a source impedance, edges of 0.5 ns; reset is held for the first 100 ns
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
vrst rst_src 0 pwl(0 0 102n 0 102.5n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
vread_en read_en 0 0
vaddr addr 0 0

xsequencer clk rst_n read_en addr addr addr addr data0 data1 data2 data3 data4 data5 data6 data7 data_valid
+ autoload_done read_error en rd a0 a1 a2 a3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd_sequencer vss
+ autoload_seq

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
+ v(en) v(iref) i(vdd) i(vsequencer)
* a largest step of 0.5 ns moves the read and power-down currents by 2% to 4%
tran 0.1n 1400n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data_valid) v(autoload_done) v(read_error)

* words 5 and 6 start at 605 and 655 ns; the mean of both parts over two whole read cycles
meas tran idd_read_macro avg i(vdd) from=605n to=705n
meas tran idd_read_sequencer avg i(vsequencer) from=605n to=705n
let idd_read_ma = -(idd_read_macro + idd_read_sequencer) * 1e3
print idd_read_ma

* power-down: the macro starts from its operating point with en low, which is the state that its leakage settles to
* about 1.5 us after en falls at ff, 125 C; the sequencer is read once the autoload has ended (en falls at about
* 1160 ns and its clock gate closes after data_valid has fallen at about 1210 ns), over two cycles of the running clock
meas tran idd_pd_macro avg i(vdd) from=20n to=100n
meas tran idd_pd_sequencer avg i(vsequencer) from=1280n to=1380n
meas tran en_fall when v(en)=0.8 fall=1
let idd_pd_macro_ua = -idd_pd_macro * 1e6
let idd_pd_sequencer_ua = -idd_pd_sequencer * 1e6
let idd_pd_ua = idd_pd_macro_ua + idd_pd_sequencer_ua
print idd_pd_macro_ua idd_pd_sequencer_ua idd_pd_ua
meas tran iref_pd_v avg v(iref) from=20n to=100n
.endc
.end
