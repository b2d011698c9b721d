* trip finder stand-in with a known threshold
* every read follows the cell current, since the finder changes only the fuse resistor between reads of a kind
.param rfuse=2k rtrip=@RTRIP@ offset=@OFFSET@ vdd=1.8
vbl bl 0 0.1
vcell bl cell 0
rfuse cell select {rfuse}
rselect select 0 50
bohm ohm 0 v = 0.1 / i(vcell) - 50
vsae sae 0 pulse(0 {vdd} 10n 0.2n 0.2n 30n)
vvalid dvalid 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)
* sense nodes near 1 V, the fuse node in proportion to the cell current; the latch decides with the fuse node offset
* above the reference node
bsnf snf 0 v = 20500 * i(vcell)
bsnr snr 0 v = {2050 / (rtrip + 50) - offset}
bdout dout 0 v = v(dvalid) * @DECISION@
.save v(bl) v(sae) v(dvalid) v(dout) v(snf) v(snr) i(vcell)
.end
