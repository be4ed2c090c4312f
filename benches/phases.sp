* phases.sp -- non-overlap and early-phase advance of sdm2_logic at switch gates
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* ---------------------------------------------------------------------------
* supply, clock, reset and decision
* ---------------------------------------------------------------------------
.param vdd    = 3.3
.param vcm    = {vdd/2}
.param period = 976.5625n
.param edge   = 0.1n
.param trf    = 2n
.param vin    = {vcm + 0.3}
.param vref   = {vcm - 0.5}

vavdd avdd 0 {vdd}
vvcm  vcm  0 {vcm}
vvin  vin  0 {vin}
vvref vref 0 {vref}

* RSTN is released inside the third PHI2 phase, then six periods run.
vclk  clk  0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
vrstn rstn 0 pwl(0 0 {2.3*period} 0 {2.3*period + edge} {vdd})
vd    d    0 0

* ---------------------------------------------------------------------------
* sdm2_logic through d_cosim, built by make cosim
* ---------------------------------------------------------------------------
abridge_in [clk rstn d] [clk_d rstn_d d_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

alogic [clk_d rstn_d d_d] [phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d] logic
.model logic d_cosim simulation="../build/cosim/sdm2_logic.so" delay=100p

* Equal rise and fall ramps keep the digital gaps at the half-supply crossings.
abridge_out [phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d] [phi1 phi1e phi2 phi2e phi1b phi2b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise={trf} t_fall={trf}

* ---------------------------------------------------------------------------
* one input branch with bottom-plate sampling
* ---------------------------------------------------------------------------

* input transmission gate on PHI1
XMIN   vin   phi1  top   0     sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMIP   vin   phi1b top   avdd  sg13_hv_pmos w=8u l=0.4u  ng=1 m=1

* reference transmission gate on PHI2
XMRN   vref  phi2  top   0     sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMRP   vref  phi2b top   avdd  sg13_hv_pmos w=8u l=0.4u  ng=1 m=1

* sampling capacitor, about 1 pF
XCS    top   bottom      cap_cmim     w=26u l=26u

* bottom-plate switches on the early phases
XMB1   bottom phi1e vcm  0     sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMB2   bottom phi2e sum  0     sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* summing node held by the integrating capacitor
CF     sum   vcm   4p
RSUM   sum   vcm   1e9

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1

* 8.5 periods
tran 1n 8300.78n

* Crossings at half supply in cycles 2 to 5 after reset. A pair has fallen
* at the later fall of its two phases, and the gap ends at the first rise of
* the other pair after that.
let half = v(avdd)[0]/2
let cycles = 4
* A figure that is not measured stays at -1e6 and fails its test.
let gap12 = vector(cycles)*0 - 1e6
let gap21 = gap12
let advance1 = gap12
let advance2 = gap12
let i = 0
while i < cycles
  let n = i + 2
  unlet t1f t1ef t2f t2ef t1r t1er t2r t2er fall1 fall2 rise1 rise2
  meas tran t1f  when v(phi1)=$&half  fall=$&n
  meas tran t1ef when v(phi1e)=$&half fall=$&n
  meas tran t2f  when v(phi2)=$&half  fall=$&n
  meas tran t2ef when v(phi2e)=$&half fall=$&n
  let fall1 = t1f
  if t1ef > t1f
    let fall1 = t1ef
  end
  let fall2 = t2f
  if t2ef > t2f
    let fall2 = t2ef
  end
  meas tran t1r  when v(phi1)=$&half  rise=1 td=$&fall2
  meas tran t1er when v(phi1e)=$&half rise=1 td=$&fall2
  meas tran t2r  when v(phi2)=$&half  rise=1 td=$&fall1
  meas tran t2er when v(phi2e)=$&half rise=1 td=$&fall1
  let rise1 = t1r
  if t1er < t1r
    let rise1 = t1er
  end
  let rise2 = t2r
  if t2er < t2r
    let rise2 = t2er
  end
  let gap12[i] = (rise2 - fall1)*1e9
  let gap21[i] = (rise1 - fall2)*1e9
  let advance1[i] = (t1f - t1ef)*1e9
  let advance2[i] = (t2f - t2ef)*1e9
  let i = i + 1
end

* figures in ns
let gap12_min = vecmin(gap12)
let gap12_max = vecmax(gap12)
let gap21_min = vecmin(gap21)
let gap21_max = vecmax(gap21)
let advance1_min = vecmin(advance1)
let advance1_max = vecmax(advance1)
let advance2_min = vecmin(advance2)
let advance2_max = vecmax(advance2)
echo "gap12_min = $&gap12_min"
echo "gap12_max = $&gap12_max"
echo "gap21_min = $&gap21_min"
echo "gap21_max = $&gap21_max"
echo "advance1_min = $&advance1_min"
echo "advance1_max = $&advance1_max"
echo "advance2_min = $&advance2_min"
echo "advance2_max = $&advance2_max"
.endc

.end
