* ota.sp -- gain, loop probes and slew of sdm2_ota1
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sdm2_ota1.spice

* ---------------------------------------------------------------------------
* integrator load and bench constants
* ---------------------------------------------------------------------------
.param vdd     = 3.3
.param vcm     = {vdd/2}
.param ibsink  = 5u
.param cs1     = 1p
.param cf1     = 4p
.param cpar    = 0.2p
.param cs2     = 0.5p
.param cwire   = 0.2p
.param cload   = {cwire + cf1*(cs1+cpar)/(cf1+cs1+cpar)}
.param rtie    = 1e12
.param cmshift = 0.3
.param vstep   = 2
.param vpre    = {-vstep*cs1/cf1/2}

vavdd avdd 0 {vdd}
vvcm  vcm  0 {vcm}

* ---------------------------------------------------------------------------
* open-loop gain rig
* ---------------------------------------------------------------------------
* The inputs are driven from ideal sources at vcm + shift with the AC drive in
* series. A servo with a 1000 s time constant feeds the differential output
* back to them for the operating point and is open at every AC frequency that
* counts. The gain is read between the pins.
.subckt gainrig vcm avdd shift=0
xdut  inp inn outp outn vcm ibias avdd_d 0 sdm2_ota1
vsup  avdd avdd_d 0
isink ibias 0 {ibsink}
.nodeset v(ibias)={vdd-1.2}
eod   od 0 outp outn 0.5
rlp   od lp 1e9
clp   lp 0 1u
einn  bn vcm lp 0 1
vshn  inn bn dc {shift} ac 0.5 180
einp  bp vcm lp 0 -1
vshp  inp bp dc {shift} ac 0.5
clop  outp 0 {cload}
clon  outn 0 {cload}
.ends gainrig

* ---------------------------------------------------------------------------
* integrator rigs
* ---------------------------------------------------------------------------
* xp and xn are the OTA pins, yp and yn the integrator side. csum loads each
* summing node and cout each output, which sets the phase.
*
* The summing nodes are tied through rtie to vcm plus half the differential
* output. A tie straight to the outputs also feeds their common mode back to
* the input pair, and .op can then settle with the outputs high and the pair
* off. A tie to vcm alone leaves the differential gain open at DC.
.subckt vprobe vcm avdd csum=1p cout=1p
xdut  sump sumn xp xn vcm ibias avdd_d 0 sdm2_ota1
vsup  avdd avdd_d 0
isink ibias 0 {ibsink}
.nodeset v(ibias)={vdd-1.2}
vzp   yp xp dc 0 ac 0.5
vzn   yn xn dc 0 ac 0.5 180
cfp   yp sumn {cf1}
cfn   yn sump {cf1}
etn   tn vcm yp yn 0.5
rtn   tn sumn {rtie}
etp   tp vcm yn yp 0.5
rtp   tp sump {rtie}
csp   sump 0 {csum}
csn   sumn 0 {csum}
cop   yp 0 {cout}
con   yn 0 {cout}
.ends vprobe

* ix runs from the pin into the junction and iy from the junction into the
* integrator side.
.subckt iprobe vcm avdd csum=1p cout=1p
xdut  sump sumn xp xn vcm ibias avdd_d 0 sdm2_ota1
vsup  avdd avdd_d 0
isink ibias 0 {ibsink}
.nodeset v(ibias)={vdd-1.2}
vmxp  xp jp 0
vmyp  jp yp 0
vmxn  xn jn 0
vmyn  jn yn 0
izp   0 jp dc 0 ac 0.5
izn   0 jn dc 0 ac 0.5 180
cfp   yp sumn {cf1}
cfn   yn sump {cf1}
etn   tn vcm yp yn 0.5
rtn   tn sumn {rtie}
etp   tp vcm yn yp 0.5
rtp   tp sump {rtie}
csp   sump 0 {csum}
csn   sumn 0 {csum}
cop   yp 0 {cout}
con   yn 0 {cout}
.ends iprobe

* The CMFB senses the output pins inside the cell, so no probe at the pins
* breaks its loop. Its loop gain comes from the closed-loop response to VCM.
.subckt cmprobe vcm avdd csum=1p cout=1p
xdut  sump sumn xp xn cmdrive ibias avdd_d 0 sdm2_ota1
vsup  avdd avdd_d 0
isink ibias 0 {ibsink}
.nodeset v(ibias)={vdd-1.2}
vcmd  cmdrive 0 dc {vcm} ac 1
cfp   xp sumn {cf1}
cfn   xn sump {cf1}
etn   tn vcm xp xn 0.5
rtn   tn sumn {rtie}
etp   tp vcm xn xp 0.5
rtp   tp sump {rtie}
csp   sump 0 {csum}
csn   sumn 0 {csum}
cop   xp 0 {cout}
con   xn 0 {cout}
.ends cmprobe

* Phase 2 with Cs1 driven from a differential step of vstep. The ties hold the
* output at vpre before the step, so it swings from vpre to -vpre and back.
.subckt steprig vcm avdd
xdut  sump sumn outp outn vcm ibias avdd_d 0 sdm2_ota1
vsup  avdd avdd_d 0
isink ibias 0 {ibsink}
.nodeset v(ibias)={vdd-1.2}
vstp  drvp 0 pulse({vcm-vstep/4} {vcm+vstep/4} 100n 1n 1n 1u 2u)
vstn  drvn 0 pulse({vcm+vstep/4} {vcm-vstep/4} 100n 1n 1n 1u 2u)
cs1p  drvp sump {cs1}
cs1n  drvn sumn {cs1}
cfp   outp sumn {cf1}
cfn   outn sump {cf1}
etn   tn vcm outp outn 0.5
vpn   tm tn {-vpre/2}
rtn   tm sumn {rtie}
etp   tp vcm outn outp 0.5
vpp   tq tp {vpre/2}
rtp   tq sump {rtie}
cpp   sump 0 {cpar}
cpn   sumn 0 {cpar}
cop   outp 0 {cwire}
con   outn 0 {cwire}
.ends steprig

* ---------------------------------------------------------------------------
* instances
* ---------------------------------------------------------------------------
xgmid vcm avdd gainrig shift=0
xglo  vcm avdd gainrig shift={-cmshift}
xghi  vcm avdd gainrig shift={cmshift}
xv1   vcm avdd vprobe  csum={cpar}     cout={cs2+cwire}
xi1   vcm avdd iprobe  csum={cpar}     cout={cs2+cwire}
xv2   vcm avdd vprobe  csum={cs1+cpar} cout={cwire}
xi2   vcm avdd iprobe  csum={cs1+cpar} cout={cwire}
xc1   vcm avdd cmprobe     csum={cpar}     cout={cs2+cwire}
xc2   vcm avdd cmprobe     csum={cs1+cpar} cout={cwire}
xst   vcm avdd steprig

* ---------------------------------------------------------------------------
* analyses
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
setcs outdir = `printenv SIGNOFF_DIR || pwd`

* operating point
op
let vcm_v     = v(vcm)
let vocm_gmid = (v(xgmid.outp) + v(xgmid.outn))/2
let vocm_glo  = (v(xglo.outp) + v(xglo.outn))/2
let vocm_ghi  = (v(xghi.outp) + v(xghi.outn))/2
let vocm_ph1  = (v(xv1.xp) + v(xv1.xn))/2
let vocm_ph2  = (v(xv2.xp) + v(xv2.xn))/2
let vicm_glo  = (v(xglo.inp) + v(xglo.inn))/2
let vicm_ghi  = (v(xghi.inp) + v(xghi.inn))/2
let iavdd     = i(v.xv2.vsup)
let vibias    = v(xv2.ibias)
print vcm_v vocm_gmid vocm_glo vocm_ghi vocm_ph1 vocm_ph2 vicm_glo vicm_ghi iavdd vibias > $outdir/ota_op.txt

* open-loop gain, loop probes, CMFB response
ac dec 20 1m 1g
let ad_mid = (v(xgmid.outp) - v(xgmid.outn))/(v(xgmid.inp) - v(xgmid.inn))
let ad_lo  = (v(xglo.outp) - v(xglo.outn))/(v(xglo.inp) - v(xglo.inn))
let ad_hi  = (v(xghi.outp) - v(xghi.outn))/(v(xghi.inp) - v(xghi.inn))
wrdata $outdir/ota_gain.txt ad_mid ad_lo ad_hi

let vx = v(xv1.xp) - v(xv1.xn)
let vy = v(xv1.yp) - v(xv1.yn)
let ix = i(v.xi1.vmxp) - i(v.xi1.vmxn)
let iy = i(v.xi1.vmyp) - i(v.xi1.vmyn)
wrdata $outdir/ota_loop_ph1.txt vx vy ix iy
let vx = v(xv2.xp) - v(xv2.xn)
let vy = v(xv2.yp) - v(xv2.yn)
let ix = i(v.xi2.vmxp) - i(v.xi2.vmxn)
let iy = i(v.xi2.vmyp) - i(v.xi2.vmyn)
wrdata $outdir/ota_loop_ph2.txt vx vy ix iy

let vocm = (v(xc1.xp) + v(xc1.xn))/2
let vcmd = v(xc1.cmdrive)
wrdata $outdir/ota_cmloop_ph1.txt vocm vcmd
let vocm = (v(xc2.xp) + v(xc2.xn))/2
let vcmd = v(xc2.cmdrive)
wrdata $outdir/ota_cmloop_ph2.txt vocm vcmd

* slew
tran 2n 2u
let vod  = v(xst.outp) - v(xst.outn)
let vocm = (v(xst.outp) + v(xst.outn))/2
wrdata $outdir/ota_step.txt vod vocm
.endc

.end
