boosted mirror copy error over the sense-node swing at the trip current

.csparam top={vdd-0.45}

* supplies and controls
vsupply vdd 0 {vdd}
vmirror vddm 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vrel relin 0 {vdd}
rrel relin rel 1k
iref vdd iref 10u

* bias and sense path
xbias iref en vclamp vcasp vlim pbias nbias vdd 0 bias_gen
xclamp bl ga ds vclamp vcasp vlim pbias nbias rel 0 en vdd 0 fvf_clamp
xmirror ga ds cd cg sn vddm 0 boost_mirror
xamp ds cd cg nbias rel en vdd 0 boost_amp

* cell at the trip resistance, bitline wire
rcell bl cell 2000
xselect cell wl 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vwl wlin 0 {vdd}
rwl wlin wl 1k
cbl bl 0 0.15p

* forced sense node
vsense sn 0 0.45

.control
op
let vbl = v(bl)
print vbl
dc vsense 0.45 $&top 0.005
let iout = i(vsense)
let ishunt = -i(vmirror) - i(vsense)
let error = abs(4 * iout / ishunt - 1) * 100
let copy_error_pct = vecmax(error)
print copy_error_pct
.endc
.end
