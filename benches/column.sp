column reads at 20 MHz: decoder, timer, one sense channel, 16 cells with intact next to blown

.include ../cells/sense_channel.spice
.include blown_bit.spice
.include fuse_array.spice

* device bypass, which moved fuse_v_max by less than 1 mV at every sign-off point; the access bench runs without it,
* since there it moved the access time by more than 0.3 ns
.option bypass=1

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* control inputs through a source impedance, edges of 0.5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd} 1032n {vdd} 1032.5n 0)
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

* bias, timing and decode as in fuse_core; the other seven done inputs follow this column
xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xtimer clk en rd dout_done dout_done dout_done dout_done dout_done dout_done dout_done dout_done nbias ck wlen rel kick track sae dvalid vdd vss read_timer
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

* the column under test, and the seven other reference replicas on wr
xswitch en vddmf vddmr vdd vss supply_switch
xchannel bl wr rel kick track sae vclamp vcasp vlim pbias nbias en dout0 dout_done vddmf vddmr snf snr vss vdd vss sense_channel
xcolumn bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss fuse_column
xrefload1 vss wr vss ref_branch
xrefload2 vss wr vss ref_branch
xrefload3 vss wr vss ref_branch
xrefload4 vss wr vss ref_branch
xrefload5 vss wr vss ref_branch
xrefload6 vss wr vss ref_branch
xrefload7 vss wr vss ref_branch
cwire_wr wr vss 60f
cwire_rel rel vss 50f
cwire_kick kick vss 50f
cwire_track track vss 50f
cwire_sae sae vss 50f

* sequencer inputs as load
cdout0 dout0 0 5f
cdvalid dvalid 0 5f

.control
save v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(bl)
save v(xcolumn.xw0b0.fuse) v(xcolumn.xw1b0.fuse) v(xcolumn.xw2b0.fuse) v(xcolumn.xw3b0.fuse) v(xcolumn.xw4b0.fuse) v(xcolumn.xw5b0.fuse) v(xcolumn.xw6b0.fuse) v(xcolumn.xw7b0.fuse) v(xcolumn.xw8b0.fuse) v(xcolumn.xw9b0.fuse) v(xcolumn.xw10b0.fuse) v(xcolumn.xw11b0.fuse) v(xcolumn.xw12b0.fuse) v(xcolumn.xw13b0.fuse) v(xcolumn.xw14b0.fuse) v(xcolumn.xw15b0.fuse)
* the largest step stays at the print step, because at 0.2 ns the fuse-voltage peaks at the wordline edges move by up to 30 mV
* en falls at 1032 ns, and the run ends 28 ns into power-down
tran 0.1n 1060n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0)

* voltage across each fuse of the column, the strip alone (bitline to the select drain)
let across0 = abs(v(bl) - v(xcolumn.xw0b0.fuse))
meas tran fuse_v0 max across0
let across1 = abs(v(bl) - v(xcolumn.xw1b0.fuse))
meas tran fuse_v1 max across1
let across2 = abs(v(bl) - v(xcolumn.xw2b0.fuse))
meas tran fuse_v2 max across2
let across3 = abs(v(bl) - v(xcolumn.xw3b0.fuse))
meas tran fuse_v3 max across3
let across4 = abs(v(bl) - v(xcolumn.xw4b0.fuse))
meas tran fuse_v4 max across4
let across5 = abs(v(bl) - v(xcolumn.xw5b0.fuse))
meas tran fuse_v5 max across5
let across6 = abs(v(bl) - v(xcolumn.xw6b0.fuse))
meas tran fuse_v6 max across6
let across7 = abs(v(bl) - v(xcolumn.xw7b0.fuse))
meas tran fuse_v7 max across7
let across8 = abs(v(bl) - v(xcolumn.xw8b0.fuse))
meas tran fuse_v8 max across8
let across9 = abs(v(bl) - v(xcolumn.xw9b0.fuse))
meas tran fuse_v9 max across9
let across10 = abs(v(bl) - v(xcolumn.xw10b0.fuse))
meas tran fuse_v10 max across10
let across11 = abs(v(bl) - v(xcolumn.xw11b0.fuse))
meas tran fuse_v11 max across11
let across12 = abs(v(bl) - v(xcolumn.xw12b0.fuse))
meas tran fuse_v12 max across12
let across13 = abs(v(bl) - v(xcolumn.xw13b0.fuse))
meas tran fuse_v13 max across13
let across14 = abs(v(bl) - v(xcolumn.xw14b0.fuse))
meas tran fuse_v14 max across14
let across15 = abs(v(bl) - v(xcolumn.xw15b0.fuse))
meas tran fuse_v15 max across15
let fuse_v_max = fuse_v0
if fuse_v1 > fuse_v_max
  let fuse_v_max = fuse_v1
end
if fuse_v2 > fuse_v_max
  let fuse_v_max = fuse_v2
end
if fuse_v3 > fuse_v_max
  let fuse_v_max = fuse_v3
end
if fuse_v4 > fuse_v_max
  let fuse_v_max = fuse_v4
end
if fuse_v5 > fuse_v_max
  let fuse_v_max = fuse_v5
end
if fuse_v6 > fuse_v_max
  let fuse_v_max = fuse_v6
end
if fuse_v7 > fuse_v_max
  let fuse_v_max = fuse_v7
end
if fuse_v8 > fuse_v_max
  let fuse_v_max = fuse_v8
end
if fuse_v9 > fuse_v_max
  let fuse_v_max = fuse_v9
end
if fuse_v10 > fuse_v_max
  let fuse_v_max = fuse_v10
end
if fuse_v11 > fuse_v_max
  let fuse_v_max = fuse_v11
end
if fuse_v12 > fuse_v_max
  let fuse_v_max = fuse_v12
end
if fuse_v13 > fuse_v_max
  let fuse_v_max = fuse_v13
end
if fuse_v14 > fuse_v_max
  let fuse_v_max = fuse_v14
end
if fuse_v15 > fuse_v_max
  let fuse_v_max = fuse_v15
end
print fuse_v_max
meas tran bl_v_max max v(bl)
.endc
.end
