* loop.sp -- sdm2_core with the XSPICE logic, summing-node excursion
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
* A DC input of 0.7 of full scale, where the ideal loop's second integrator
* swings furthest within the stable range (sdm2 design note, section 4).
.param vdd    = 3.3
.param fclk   = 1.024meg
.param tclk   = {1/fclk}
.param vfs    = 1
.param dc     = 0.7
.param edge   = 1n

vavdd avdd 0 {vdd}
vrefp vrefp 0 {vdd/2 + vfs/2}
vrefn vrefn 0 {vdd/2 - vfs/2}
vinp  vinp  0 {vdd/2 + dc*vfs/2}
vinn  vinn  0 {vdd/2 - dc*vfs/2}
ibias avdd ibias 5u

* CLK rises at tclk/2 and RSTN is released in the first period.
vclk  clk  0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2 - edge} {tclk})
vrstn rstn 0 pwl(0 0 {0.3*tclk} 0 {0.3*tclk + edge} {vdd})

* ---------------------------------------------------------------------------
* logic as XSPICE models
* ---------------------------------------------------------------------------
abridge_in [clk rstn d] [clk_d rstn_d d_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

xlogic clk_d rstn_d d_d phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d sdm2_logic_xspice

abridge_out [phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d] [phi1 phi1e phi2 phi2e phi1b phi2b dout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* ---------------------------------------------------------------------------
* modulator core
* ---------------------------------------------------------------------------
xcore vinp vinn vrefp vrefn ibias phi1 phi1b phi1e phi2 phi2e d avdd 0 sdm2_core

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
option gmin=1e-10
setcs outdir = `printenv SIGNOFF_DIR || pwd`

* 100 periods, the first 20 left out, with the options of the sndr bench
let pulse  = @vclk[pulse]
let period = pulse[6]
let start  = period*20
let stop   = period*100
let step   = 2n
set loop_setup = $curplot
save v(clk) v(dout) v(xcore.vcm) v(xcore.s2p) v(xcore.s2n) v(xcore.x2p) v(xcore.x2n)
tran $&step $&stop $&start $&step

set loop_run = $curplot
setplot $loop_setup
let done = {$loop_run}.time[length({$loop_run}.time) - 1] ge stop - period/100
if done eq 0
  echo "Error: loop bench: the transient stopped before its end"
  quit 1
end
setplot $loop_run
wrdata $outdir/loop.txt v(clk) v(dout) v(xcore.vcm) v(xcore.s2p) v(xcore.s2n) v(xcore.x2p) v(xcore.x2n)

* the excursion once more from ngspice's vectors, which the post script
* holds its own figure to
let above_p = vecmax(abs(v(xcore.s2p) - v(xcore.vcm)))
let above_n = vecmax(abs(v(xcore.s2n) - v(xcore.vcm)))
let larger  = (above_p gt above_n)*above_p + (above_p le above_n)*above_n
echo "s2_excursion_v $&larger" > $outdir/loop_ngspice.txt
.endc
.end
