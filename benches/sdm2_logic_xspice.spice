* ---------------------------------------------------------------------------
* sdm2_logic_xspice.spice -- sdm2_logic as XSPICE digital gates
* ---------------------------------------------------------------------------
* The pins are digital nodes, so the caller puts adc_bridge and dac_bridge
* around the instance, as benches/phases.sp does around d_cosim.
.subckt sdm2_logic_xspice clk rstn d phi1 phi1e phi2 phi2e phi1b phi2b dout
+ params: tno=10n te=5n

* ---------------------------------------------------------------------------
* gate delays
* ---------------------------------------------------------------------------
* Each gate adds 1 ps, the least that XSPICE takes, where the Verilog has no
* delay. Edges come 1 or 2 ps after those of the Verilog, against 100 ps for
* the d_cosim model of benches/phases.sp.
.param base = 1p

* XSPICE delays are transport delays, and a new output event drops every
* later one still queued. A gate with a long fall delay therefore keeps its
* output high until the inputs have been false for the whole delay, as
* sdm2_falldelay does, and a shorter low pulse is swallowed. Forced inertial
* delays (digital_delay_type) give the same edges.
.model early   d_and  rise_delay={base}      fall_delay={base}
.model late    d_and  rise_delay={base}      fall_delay={te + base}
.model lateb   d_nand rise_delay={te + base} fall_delay={base}
.model holdoff d_or   rise_delay={base}      fall_delay={tno}

* ---------------------------------------------------------------------------
* PHI1 pair, on while CLK is high
* ---------------------------------------------------------------------------
* PHI1, PHI1E and PHI1B each decode the request themselves, so they switch
* together and PHI1B has no inverter delay behind PHI1.
aphi1e [clk rstn ~hold2] phi1e early
aphi1  [clk rstn ~hold2] phi1  late
aphi1b [clk rstn ~hold2] phi1b lateb
ahold1 [phi1 phi1e]      hold1 holdoff

* ---------------------------------------------------------------------------
* PHI2 pair, on while CLK is low
* ---------------------------------------------------------------------------
aphi2e [~clk rstn ~hold1] phi2e early
aphi2  [~clk rstn ~hold1] phi2  late
aphi2b [~clk rstn ~hold1] phi2b lateb
ahold2 [phi2 phi2e]       hold2 holdoff

* ---------------------------------------------------------------------------
* output register
* ---------------------------------------------------------------------------
* The register adds its output delay to its clock or reset delay, 2 ps in all.
aoutreg d clk null ~rstn dout null outreg
.model outreg d_dff clk_delay={base} reset_delay={base} rise_delay={base} fall_delay={base} ic=0

.ends sdm2_logic_xspice
