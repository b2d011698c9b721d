sense-node noise of one channel at its trip current, read state held at dc

* process, temperature and supply; make noise writes corner.spice into each run folder
.include corner.spice

* schematics, since this deck runs outside sign-off and its KLU option, which breaks .noise
.include ../cells/sense_channel.spice
.include ../cells/fvf_clamp.spice
.include ../cells/boost_mirror.spice
.include ../cells/boost_amp.spice
.include ../cells/ref_branch.spice
.include ../cells/sense_latch.spice
.include ../cells/supply_switch.spice
.include ../cells/bias_gen.spice
.include ../cells/fuse_bit.spice

.param rfuse=2000

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

* read state: wordline, wr, rel and track high, kick and sae low, each through a source impedance
ven en_src 0 {vdd}
vhigh high_src 0 {vdd}
vlow low_src 0 0
ren en_src en 100
rwl high_src wl 100
rwr high_src wr 100
rrel high_src rel 100
rtrack high_src track 100
rkick low_src kick 100
rsae low_src sae 100

* bias and the column under test as in fuse_core
xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xswitch en vddmf vddmr vdd vss supply_switch
xchannel bl wr rel kick track sae vclamp vcasp vlim pbias nbias en dout done vddmf vddmr snf snr vss vdd vss sense_channel

* cell under test, a bench resistor in place of the strip, and the select device and capacitor of fuse_bit
* the capacitor joins the bitline ahead of vcell, so the cell current holds no displacement current
vcell bl cell 0
rfuse cell fuse {rfuse}
xselect fuse wl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor bl fuse sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ac probe of cell current for the sense nodes' bandwidth, open at dc
iprobe 0 bl dc 0 ac 0

* bitline wire and the 15 unselected cells of the column
cwire_bl bl vss 0.15p
xoff1 bl vss vss fuse_bit
xoff2 bl vss vss fuse_bit
xoff3 bl vss vss fuse_bit
xoff4 bl vss vss fuse_bit
xoff5 bl vss vss fuse_bit
xoff6 bl vss vss fuse_bit
xoff7 bl vss vss fuse_bit
xoff8 bl vss vss fuse_bit
xoff9 bl vss vss fuse_bit
xoff10 bl vss vss fuse_bit
xoff11 bl vss vss fuse_bit
xoff12 bl vss vss fuse_bit
xoff13 bl vss vss fuse_bit
xoff14 bl vss vss fuse_bit
xoff15 bl vss vss fuse_bit

* latch outputs and the timer's done input
cdout dout vss 5f
cdone done vss 20f

.control
* dc trip point, where both sense nodes sit at one voltage; the figures are kept as variables, since every
* analysis starts a plot of its own
dc rfuse 1000 4000 10
let difference = v(snf) - v(snr)
meas dc trip_fuse_ohm when difference=0
let slope_v_per_ohm = deriv(difference)
meas dc slope find slope_v_per_ohm at=$&trip_fuse_ohm
set trip_fuse = $&trip_fuse_ohm
set slope = $&slope

* trip resistance with the select device, from the cell's own voltage and current
alter rfuse = $trip_fuse
op
let trip_ohm = v(bl) / i(vcell)
let trip_sense_v = v(snf)
let trip_cell_ua = i(vcell) * 1e6
print trip_ohm trip_cell_ua trip_sense_v

* sense-node difference with an intact and a blown fuse
alter rfuse = 500
op
let sense_diff_500_mv = (v(snf) - v(snr)) * 1000
print sense_diff_500_mv
alter rfuse = 5000
op
let sense_diff_5000_mv = (v(snf) - v(snr)) * 1000
print sense_diff_5000_mv
alter rfuse = $trip_fuse

* bandwidth of the sense-node difference for a change of cell current
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let gain_db = db(v(snf) - v(snr))
meas ac low_db find gain_db at=1k
let edge_db = low_db - 3
meas ac bandwidth_hz when gain_db=$&edge_db fall=1
set bandwidth = $&bandwidth_hz
let bandwidth_mhz = bandwidth_hz / 1e6
print bandwidth_mhz

* integrated noise of v(snf, snr), over the band to the sense nodes' bandwidth and to 10 GHz, referred to the
* cell current at iprobe
noise v(snf, snr) iprobe dec 20 1 $bandwidth 1
let noise_band_uv = onoise_total * 1e6
let noise_cell_na = inoise_total * 1e9
let noise_loads_uv = sqrt(onoise_total_r.xchannel.xr1.rbody^2 + onoise_total_r.xchannel.xr1.rhead^2 + onoise_total_r.xchannel.xr2.rbody^2 + onoise_total_r.xchannel.xr2.rhead^2) * 1e6
let noise_trip_resistor_uv = sqrt(onoise_total_r.xchannel.xreference.xr1.rbody^2 + onoise_total_r.xchannel.xreference.xr1.rhead^2) * 1e6
let noise_fuse_uv = onoise_total_rfuse * 1e6
let noise_ohm = noise_band_uv * 1e-6 / abs($slope)
print noise_band_uv noise_cell_na noise_ohm noise_loads_uv noise_trip_resistor_uv noise_fuse_uv

* the poly resistors must make noise, or the figures above leave them out
if noise_loads_uv <= 0 | noise_trip_resistor_uv <= 0
  echo "noise: the poly resistors make no noise"
  quit 1
end

noise v(snf, snr) iprobe dec 20 1 10g
let noise_wide_uv = onoise_total * 1e6
let noise_wide_ohm = noise_wide_uv * 1e-6 / abs($slope)
print noise_wide_uv noise_wide_ohm
setplot previous
wrdata noise_spectrum.data onoise_spectrum
.endc
.end
