* held read stand-in: sae never rises, the sense nodes settle at 1.2 V and 0.5 V under a common clock ripple
.param rfuse=2k wake=0 vdd=1.8
vclk clk 0 pulse(0 {vdd} 2n 0.2n 0.2n 24.8n 50n)
vwlen wlen 0 pwl(0 0 4n 0 4.2n {vdd})
vwl wl0 0 pwl(0 0 4.5n 0 5.5n {vdd})
vsae sae 0 0
vdone done 0 0
vvalid dvalid 0 0
bsnf snf 0 v = 1.2 * (1 - exp(-time / 5e-9)) * (1 + 0.02 * sin(6.2832e8 * time))
bsnr snr 0 v = 0.5 * (1 - exp(-time / 5e-9)) * (1 + 0.02 * sin(6.2832e8 * time))
vdout dout 0 0
vbl bl 0 0.1
vcell bl cell 0
rfuse cell 0 {rfuse}
.save v(clk) v(dvalid)
.end
