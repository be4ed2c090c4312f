* ---------------------------------------------------------------------------
* unknown_model.spice -- subcircuit with a misspelt XSPICE model type
* ---------------------------------------------------------------------------
.subckt sdm2_logic_xspice clk rstn d phi1 phi1e phi2 phi2e phi1b phi2b dout
+ params: tno=10n te=5n

.model early   d_andd rise_delay=1p fall_delay=1p
.model holdoff d_or   rise_delay=1p fall_delay={tno}

aphi1e [clk rstn ~hold2] phi1e early
ahold1 [phi1 phi1e]      hold1 holdoff
aphi2e [~clk rstn ~hold1] phi2e early
ahold2 [phi2 phi2e]       hold2 holdoff

.ends sdm2_logic_xspice
