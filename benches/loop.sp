clamp and boost loop gains by double injection at ga and cg

.param rcell=2000
.csparam top={vdd-0.45}

* supplies and controls
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vrel relin 0 {vdd}
rrel relin rel 1k
vwl wlin 0 {vdd}
rwl wlin wl 1k
vsae sae 0 0
iref vdd iref 10u

* bias and sense path, clamp loop broken at ga and boost loop at cg
xbias iref en vclamp vcasp vlim pbias nbias vdd 0 bias_gen
xclamp bl gaclamp ds vclamp vcasp vlim pbias nbias rel 0 en vdd 0 fvf_clamp
vinjectga gamirror gaclamp dc 0 ac 0
iinjectga 0 gamirror dc 0 ac 0
xmirror gamirror ds cd cgmirror sn vdd vdd boost_mirror
xamp ds cd cgamp nbias rel en vdd 0 boost_amp
vinjectcg cgmirror cgamp dc 0 ac 0
iinjectcg 0 cgmirror dc 0 ac 0

* selected cell, 15 unselected cells and the bitline wire
rcell bl cell {rcell}
xselect cell wl 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor bl cell sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcell1 bl 0 0 fuse_bit
xcell2 bl 0 0 fuse_bit
xcell3 bl 0 0 fuse_bit
xcell4 bl 0 0 fuse_bit
xcell5 bl 0 0 fuse_bit
xcell6 bl 0 0 fuse_bit
xcell7 bl 0 0 fuse_bit
xcell8 bl 0 0 fuse_bit
xcell9 bl 0 0 fuse_bit
xcell10 bl 0 0 fuse_bit
xcell11 bl 0 0 fuse_bit
xcell12 bl 0 0 fuse_bit
xcell13 bl 0 0 fuse_bit
xcell14 bl 0 0 fuse_bit
xcell15 bl 0 0 fuse_bit
cbl bl 0 0.15p

* sense-node load as in the sense channel, latch input
xload sn 0 0 sky130_fd_pr__res_high_po w=0.69 l=133.9
xlatch sn other sae en dout done vdd 0 sense_latch
vother other 0 1

* the sense node is held at its dc value through a large inductor, so the ac load stays the real one
lforce sn snforce 1e6
vforce snforce 0 0.45

.control
set wr_singlescale
set wr_vecnames
foreach cell 5000 2000 400
  alterparam rcell = $cell
  reset
  foreach side 1 2
    if $side = 1
      alter vforce dc = 0.45
    else
      alter vforce dc = $&top
    end

    * clamp loop
    alter @vinjectga[acmag] = 1
    ac dec 40 100 10g
    let tv = -v(gaclamp) / v(gamirror)
    wrdata fvf_{$cell}_{$side}_tv.data tv
    alter @vinjectga[acmag] = 0
    alter @iinjectga[acmag] = 1
    ac dec 40 100 10g
    let ti = i(vinjectga) / (1 - i(vinjectga))
    wrdata fvf_{$cell}_{$side}_ti.data ti
    alter @iinjectga[acmag] = 0

    * boost loop
    alter @vinjectcg[acmag] = 1
    ac dec 40 100 10g
    let tv = -v(cgamp) / v(cgmirror)
    wrdata boost_{$cell}_{$side}_tv.data tv
    alter @vinjectcg[acmag] = 0
    alter @iinjectcg[acmag] = 1
    ac dec 40 100 10g
    let ti = i(vinjectcg) / (1 - i(vinjectcg))
    wrdata boost_{$cell}_{$side}_ti.data ti
    alter @iinjectcg[acmag] = 0
  end
end
.endc
.end
