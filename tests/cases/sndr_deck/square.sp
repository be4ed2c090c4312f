* square.sp -- a square wave on bin 8 in place of the modulator, for sndr.sp's control script
.param vdd  = 3.3
.param edge = 1n
.param tclk = {1/1.024meg}

vavdd avdd 0 {vdd}
vclk  clk  0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2 - edge} {tclk})

* DOUT is high while a 1 kHz sine is positive
vs    s    0 sin(0 1 1k)
bdout dout 0 v = v(s) > 0 ? 3.3 : 0
rdout dout 0 1k
