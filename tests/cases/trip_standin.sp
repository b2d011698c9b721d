* trip finder stand-in with a known threshold
.param rfuse=2k rtrip=@RTRIP@ vdd=1.8
vbl bl 0 0.1
vcell bl cell 0
rfuse cell select {rfuse}
rselect select 0 50
vsae sae 0 pulse(0 {vdd} 10n 0.2n 0.2n 30n)
vvalid dvalid 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)
bdout dout 0 v = v(dvalid) * {@DECISION@}
.save v(bl) v(sae) v(dvalid) v(dout) i(vcell)
.end
