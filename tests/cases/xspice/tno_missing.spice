* ---------------------------------------------------------------------------
* tno_missing.spice -- subcircuit whose params line has no TNO
* ---------------------------------------------------------------------------
.subckt sdm2_logic_xspice clk rstn d phi1 phi1e phi2 phi2e phi1b phi2b dout
+ params: te=5n

.model early d_and rise_delay=1p fall_delay=1p
aphi1e [clk rstn] phi1e early

.ends sdm2_logic_xspice
