* sndr.sp -- sdm2_core with the XSPICE logic, 8192-period bitstream at -6 dBFS
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sdm2_ota1.spice
.include ../cells/sdm2_ota2.spice
.include ../cells/sdm2_comp.spice
.include ../cells/sdm2_core.spice
.include sdm2_logic_xspice.spice

* ---------------------------------------------------------------------------
* clock, input and references
* ---------------------------------------------------------------------------
.param vdd    = 3.3
.param fclk   = 1.024meg
.param tclk   = {1/fclk}
.param points = 8192
.param vfs    = 1
.param dc     = 0
.param amp    = 0.5
.param tone   = {8*fclk/points}
.param edge   = 1n

vavdd avdd 0 {vdd}
vrefp vrefp 0 {vdd/2 + vfs/2}
vrefn vrefn 0 {vdd/2 - vfs/2}
vinp  vinp  0 sin({vdd/2 + dc*vfs/2} {amp*vfs/2} {tone})
vinn  vinn  0 sin({vdd/2 - dc*vfs/2} {-amp*vfs/2} {tone})
ibias avdd ibias 5u

* CLK rises at tclk/2 and RSTN is released in the first period.
vclk  clk  0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2 - edge} {tclk})
vrstn rstn 0 pwl(0 0 {0.3*tclk} 0 {0.3*tclk + edge} {vdd})

* ---------------------------------------------------------------------------
* logic as XSPICE models
* ---------------------------------------------------------------------------
* With the adc_bridge's default delay of 1 ns the ff_cold run stopped with
* 'Timestep too small' at the first phase edge after reset; 100 ps runs.
abridge_in [clk rstn d] [clk_d rstn_d d_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

xlogic clk_d rstn_d d_d phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d sdm2_logic_xspice

abridge_out [phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d] [phi1 phi1e phi2 phi2e phi1b phi2b dout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* ---------------------------------------------------------------------------
* modulator core
* ---------------------------------------------------------------------------
xcore vinp vinn vrefp vrefn ibias phi1 phi1b phi1e phi2 phi2e d avdd 0 sdm2_core

* The switched-capacitor nodes have no DC path while every phase is low, so
* the operating point holds them at VCM and then lets them go.
.ic v(xcore.s1p)={vdd/2} v(xcore.s1n)={vdd/2} v(xcore.s2p)={vdd/2} v(xcore.s2n)={vdd/2}
+   v(xcore.t1p)={vdd/2} v(xcore.t1n)={vdd/2} v(xcore.t2p)={vdd/2} v(xcore.t2n)={vdd/2}
+   v(xcore.b1p)={vdd/2} v(xcore.b1n)={vdd/2} v(xcore.b2p)={vdd/2} v(xcore.b2n)={vdd/2}
+   v(xcore.br2p)={vdd/2} v(xcore.br2n)={vdd/2} v(xcore.x1p)={vdd/2} v(xcore.x1n)={vdd/2}
+   v(xcore.x2p)={vdd/2} v(xcore.x2n)={vdd/2}

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
setcs outdir = `printenv SIGNOFF_DIR || pwd`

* 256 periods to settle, then one sample a period, half a period after each
* rising CLK edge, where DOUT holds the bit that edge registered. The period
* is read from the CLK source, so a bench clocked otherwise keeps its bins.
* The transient steps at 10 ns: with the analysis step at one period it
* stopped with 'Timestep too small' at 17 us at tt (sdm2 design note).
let pulse  = @vclk[pulse]
let period = pulse[6]
let start  = period*256
let stop   = start + period*8192
save v(dout)
tran 10n $&stop $&start 10n
linearize v(dout)
set grid = $curplot

* the record, in a plot of its own with one row a period
setplot new
let count  = 8192
let ratio  = period/10n
let bit    = vector(count)
let time   = vector(count)
let half   = vecmax({$grid}.v(dout))/2
let k = 0
while k < count
  let at      = floor(k*ratio + 0.5)
  let bit[k]  = 2*({$grid}.v(dout)[at] gt half) - 1
  let time[k] = start + k*period
  let k = k + 1
end
settype time time
setscale time
wrdata $outdir/sndr_record.txt bit

* ngspice's fft on the same record, windowed here by the periodic Hann window
* because its own hanning window is the symmetric one
let index = vector(count)
let windowed = bit*(0.5 - 0.5*cos(2*pi*index/count))
set specwindow=none
fft windowed
wrdata $outdir/sndr_spectrum.txt mag(windowed)
.endc
.end
