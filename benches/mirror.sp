boosted mirror copy error over the sense-node swing at the trip current, both legs of one sense channel

.include ../cells/sense_channel.spice
.csparam top={vdd-0.45}

* supplies and controls; each mirror supply from its own source, which carries the shunt and the copy current
vsupply vdd 0 {vdd}
vmirrorfuse vddmf 0 {vdd}
vmirrorref vddmr 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vrel relin 0 {vdd}
rrel relin rel 1k
vkick kick 0 0
vsae sae 0 0
iref vdd iref 10u

* bias and the channel, vload open
xbias iref en vclamp vcasp vlim pbias nbias vdd 0 bias_gen
xchannel bl wr rel kick rel sae vclamp vcasp vlim pbias nbias en dout done vddmf vddmr snf snr vload vdd 0 sense_channel

* cell at the trip resistance, bitline wire, reference select gate on
rcell bl cell 2000
xselect cell wl 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor bl cell sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
vwl wlin 0 {vdd}
rwl wlin wl 1k
rwr wlin wr 1k
cbl bl 0 0.15p

* both sense nodes forced to one voltage, so no current flows in the loads and each forcing source carries its copy
vsensefuse snf 0 0.45
vsenseref snr snf 0

.control
op
let vbl = v(bl)
print vbl
dc vsensefuse 0.45 $&top 0.005
let copyref = i(vsenseref)
let copyfuse = i(vsensefuse) - copyref
let errorfuse = abs(4 * copyfuse / (-i(vmirrorfuse) - copyfuse) - 1) * 100
let errorref = abs(4 * copyref / (-i(vmirrorref) - copyref) - 1) * 100
wrdata copy_error.data errorfuse errorref
let copy_error_fuse_pct = vecmax(errorfuse)
let copy_error_ref_pct = vecmax(errorref)
let copy_error_pct = copy_error_fuse_pct
if copy_error_ref_pct > copy_error_pct
  let copy_error_pct = copy_error_ref_pct
end
print copy_error_fuse_pct copy_error_ref_pct copy_error_pct
.endc
.end
