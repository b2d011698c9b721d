* column read stand-in with known edges: the read starts at the clock edge at 2 ns
.param rfuse=2k wake=0 vdd=1.8 done_at=23e-9 valid_at=24e-9
vclk clk 0 pulse(0 {vdd} 2n 0.2n 0.2n 24.8n 50n)
vwlen wlen 0 pwl(0 0 4n 0 4.2n {vdd})
vwl wl0 0 pwl(0 0 4.5n 0 5.5n {vdd})
vsae sae 0 pwl(0 0 20n 0 20.2n {vdd} 26n {vdd} 26.2n 0)
vdone done 0 pwl(0 0 {done_at} 0 {done_at + 0.2e-9} {vdd} 26.5n {vdd} 26.7n 0)
vvalid dvalid 0 pwl(0 0 {valid_at} 0 {valid_at + 0.2e-9} {vdd} 55n {vdd} 55.2n 0)
vsnf snf 0 pwl(0 0 10n 0.6 30n 0.6 35n 0)
vsnr snr 0 pwl(0 0 10n 0.5 30n 0.5 35n 0)
bdout dout 0 v = v(dvalid) * (rfuse > 2000 ? 1 : 0)
vbl bl 0 0.1
vcell bl cell 0
rfuse cell 0 {rfuse}
.save v(clk) v(dvalid)
.end
