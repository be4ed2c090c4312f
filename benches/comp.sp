* comp.sp -- decisions, offset, current, kick and rails of sdm2_comp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sdm2_comp.spice

* ---------------------------------------------------------------------------
* supply, clock and input
* ---------------------------------------------------------------------------
.param vdd   = 3.3
.param vcm   = {vdd/2}
.param vid   = 0
.param trip  = 0
.param seq   = 0
.param vfs   = 2
.param vstep = 1m
.param rsrc  = 5k
.param csrc  = 0.3p
.param cload = 20f

* one CLK period of 976.5625 ns; CK is PHI1, high from 15 ns after the
* rising CLK edge to 5 ns after the falling one (sdm2 design note, timing)
.param tclk  = 976.5625n
.param tedge = 2n
.param trise = 14n
.param thigh = {tclk/2 + 5n - trise - tedge}

vavdd avdd 0 {vdd}
vck   ck   0 pulse(0 {vdd} {trise} {tedge} {tedge} {thigh} {tclk})

* The differential input changes in the middle of each reset phase. The
* sequence runs -FS, +1 mV, -1 mV, +FS, -1 mV, +1 mV, -FS about the trip
* point that the search found (seq = 1; the search runs with seq = 0), so each small input follows either a full
* scale input of the other sign or a small one.
vofs  dof  0    {vid + trip}
vdif  dif  dof  pwl(0 {-seq*vfs}
+  {0.75*tclk} {-seq*vfs}      {0.75*tclk + 2n} {seq*vstep}
+  {1.75*tclk} {seq*vstep}     {1.75*tclk + 2n} {-seq*vstep}
+  {2.75*tclk} {-seq*vstep}    {2.75*tclk + 2n} {seq*vfs}
+  {3.75*tclk} {seq*vfs}       {3.75*tclk + 2n} {-seq*vstep}
+  {4.75*tclk} {-seq*vstep}    {4.75*tclk + 2n} {seq*vstep}
+  {5.75*tclk} {seq*vstep}     {5.75*tclk + 2n} {-seq*vfs})

* The second OTA's output in its hold phase. 5 kOhm is near the 1/gm of its
* second stage (7.1 kOhm at tt), its output resistance at the speed of a
* kick, and 0.3 pF is the load of its bench. The common mode is held by
* 2.5 kOhm to VCM and not by the slow CMFB, so a kick can read smaller here
* than in the loop.
einp  inp0 vcmn dif 0  0.5
einn  inn0 vcmn dif 0 -0.5
vvcm  vcmn 0 {vcm}
rsp   inp0 inp {rsrc}
rsn   inn0 inn {rsrc}
csp   inp  0   {csrc}
csn   inn  0   {csrc}

* preamplifier bias
* The diode has a supply of its own, so i(vavdd) is the comparator's alone.
vbias vbs  0   {vdd}
ibias vbs  vbn 5u
xmb   vbn  vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* ---------------------------------------------------------------------------
* comparator
* ---------------------------------------------------------------------------
xdut  inp inn ck d db vbn avdd 0 sdm2_comp
cd    d   0 {cload}
cdb   db  0 {cload}

* The latch's reset edge stopped one mismatch sample of 20 with 'Timestep
* too small' under the trapezoidal rule; gear integrates it.
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
setcs outdir = `printenv SIGNOFF_DIR || pwd`

* trip point, by bisection on single decisions from reset
* Each transient opens a plot of its own, so the search keeps its vectors in
* the const plot and carries the decision across as a string.
setplot const
let lo = -0.05
let hi = 0.05
let step = 0
echo "vid decision" > $outdir/comp_search.txt
while step < 14
  let mid = (lo + hi)/2
  alterparam vid = $&mid
  reset
  tran 0.1n 120n 0 1n
  let last = length(time) - 1
  let decided = v(xdut.on)[last] lt v(xdut.op)[last]
  set decision = "$&decided"
  destroy all
  setplot const
  echo "$&mid $decision" >> $outdir/comp_search.txt
  if $decision
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* decision sequence at the trip point
let found = (lo + hi)/2
echo "trip = $&found" > $outdir/comp_trip.txt
alterparam vid = 0
alterparam trip = $&found
alterparam seq = 1
reset
tran 0.1n 6.9u 0 5n
wrdata $outdir/comp_tran.txt v(ck) v(d) v(db) v(dif) i(vavdd) v(inp) v(inn)

* every vector of the sequence, for the nets against the rails
set filetype = binary
write $outdir/comp_nodes.raw
.endc
.end
