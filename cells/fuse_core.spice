.subckt fuse_core iref en rd clk a0 a1 a2 a3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss

* bias and timing
xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xtimer clk en rd done0 done1 done2 done3 done4 done5 done6 done7 nbias ck wlen rel kick track sae dvalid vdd vss read_timer

* decode and wordline drivers
xdecoder a0 a1 a2 a3 ck rd en wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrb vdd vss row_decoder
xwl0 wlb0 wl0 vdd vss wl_driver
xwl1 wlb1 wl1 vdd vss wl_driver
xwl2 wlb2 wl2 vdd vss wl_driver
xwl3 wlb3 wl3 vdd vss wl_driver
xwl4 wlb4 wl4 vdd vss wl_driver
xwl5 wlb5 wl5 vdd vss wl_driver
xwl6 wlb6 wl6 vdd vss wl_driver
xwl7 wlb7 wl7 vdd vss wl_driver
xwl8 wlb8 wl8 vdd vss wl_driver
xwl9 wlb9 wl9 vdd vss wl_driver
xwl10 wlb10 wl10 vdd vss wl_driver
xwl11 wlb11 wl11 vdd vss wl_driver
xwl12 wlb12 wl12 vdd vss wl_driver
xwl13 wlb13 wl13 vdd vss wl_driver
xwl14 wlb14 wl14 vdd vss wl_driver
xwl15 wlb15 wl15 vdd vss wl_driver
xwr wrb wr vdd vss wl_driver

* columns and their mirror supply switches
xswitch0 en vddmf0 vddmr0 vdd vss supply_switch
xswitch1 en vddmf1 vddmr1 vdd vss supply_switch
xswitch2 en vddmf2 vddmr2 vdd vss supply_switch
xswitch3 en vddmf3 vddmr3 vdd vss supply_switch
xswitch4 en vddmf4 vddmr4 vdd vss supply_switch
xswitch5 en vddmf5 vddmr5 vdd vss supply_switch
xswitch6 en vddmf6 vddmr6 vdd vss supply_switch
xswitch7 en vddmf7 vddmr7 vdd vss supply_switch
xcolumn0 bl0 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout0 done0 vddmf0 vddmr0 snf0 snr0 vss vdd vss sense_channel
xcolumn1 bl1 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout1 done1 vddmf1 vddmr1 snf1 snr1 vss vdd vss sense_channel
xcolumn2 bl2 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout2 done2 vddmf2 vddmr2 snf2 snr2 vss vdd vss sense_channel
xcolumn3 bl3 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout3 done3 vddmf3 vddmr3 snf3 snr3 vss vdd vss sense_channel
xcolumn4 bl4 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout4 done4 vddmf4 vddmr4 snf4 snr4 vss vdd vss sense_channel
xcolumn5 bl5 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout5 done5 vddmf5 vddmr5 snf5 snr5 vss vdd vss sense_channel
xcolumn6 bl6 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout6 done6 vddmf6 vddmr6 snf6 snr6 vss vdd vss sense_channel
xcolumn7 bl7 wr rel kick track sae vclamp vcasp vlim pbias nbias en dout7 done7 vddmf7 vddmr7 snf7 snr7 vss vdd vss sense_channel

* the nets that run across all eight columns are full-width buses in the drawn sense_channel, so their wire is in
* its extraction
.ends fuse_core
