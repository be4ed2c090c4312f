* seed.sp -- trnoise and trrandom sources under one fixed seed
.option seed=17

* white noise of 1 mV rms, new value every 1 us
vn a 0 dc 0 trnoise(1m 1u 0 0)
* Gaussian (type 2) of 1 mV sigma, held for 1 us
vr b 0 dc 0 trrandom(2 1u 0 1m 0)
r1 a 0 1k
r2 b 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1u 20u 0 0.5u
linearize v(a) v(b)
setcs outdir = `printenv SIGNOFF_DIR || pwd`
wrdata $outdir/seed.txt v(a) v(b)
.endc
.end
