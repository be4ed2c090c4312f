# sdm2_ota1 report

## 1. Design

sdm2_ota1 is the first integrator's OTA. It is a fully differential two-stage Miller OTA with a PMOS input pair,
NMOS first-stage loads, NMOS common-source second stages with PMOS current-source loads, and a Miller capacitor
from cap_cmim in series with an rppd nulling resistor on each side. The continuous-time CMFB is a differential
difference pair. Two PMOS pairs compare OUTP and OUTN with VCM, the output-side drains are summed into an NMOS diode,
and that diode sets the gates of the first-stage loads. Every PMOS current source comes from one low-voltage cascode
mirror. IBIAS flows through the input branch and then through an rppd string, so that the cascode gates sit about
0.33 V below the mirror gate. The schematic is cells/sdm2_ota1.spice and the layout script is layout/sdm2_ota1.tcl.

The following table lists the ports of sdm2_ota1.

| Port       | Direction | Description                                                                  |
|------------|-----------|------------------------------------------------------------------------------|
| INP, INN   | input     | Summing nodes of the first integrator                                        |
| OUTP, OUTN | output    | Integrator outputs                                                           |
| VCM        | input     | Output common-mode reference, gates only                                     |
| IBIAS      | bias      | Sources 5 uA from the OTA into an external sink. The pin sits at 1.85 V to 2.53 V over the corners |
| AVDD       | supply    | 3.0 to 3.6 V                                                                 |
| AVSS       | ground    | Substrate and ground                                                         |

The following table gives the devices and their currents at tt.

| Devices                         | Type          | W/L (um)   | m  | Current    |
|---------------------------------|---------------|------------|----|------------|
| MB1, MB2 (reference branch)     | sg13_hv_pmos  | 5/1        | 2  | 5 uA       |
| RB1 to RB4 (cascode bias)       | rppd          | 0.5/32     |    | 5 uA       |
| MT1, MT2 (tail)                 | sg13_hv_pmos  | 5/1        | 8  | 20 uA      |
| MS1P, MS2P, MS1N, MS2N          | sg13_hv_pmos  | 5/1        | 8  | 20 uA each |
| MC1P, MC2P, MC1N, MC2N          | sg13_hv_pmos  | 5/1        | 2  | 5 uA each  |
| M1, M2 (input pair)             | sg13_hv_pmos  | 4/1        | 8  | 10 uA each |
| M3, M4 (first-stage loads)      | sg13_hv_nmos  | 4/2        | 4  | 10 uA each |
| M5, M6 (second stage)           | sg13_hv_nmos  | 4/1        | 8  | 20 uA each |
| RZP, RZN (nulling)              | rppd          | 1/30       |    |            |
| CCP, CCN (Miller)               | cap_cmim      | 25 × 25    |    |            |
| M7 to M10 (CMFB pairs)          | sg13_hv_pmos  | 1/2        | 2  | 2.5 uA each |
| M11, M12 (CMFB diodes)          | sg13_hv_nmos  | 4/2        | 2  | 5 uA each  |

The bulks of the CMFB pairs are tied to their own tail nodes, because with the bulks at AVDD the CMFB tail cascode
leaves saturation at ss_hot. Each CMFB pair therefore has its own n-well.

## 2. Layout

The layout places one tiles::mirror (all PMOS current sources) along the AVDD side, the input pair and the two CMFB
pairs in the row below it, and the NMOS pairs (CMFB diodes, first-stage loads, second stage) in a centre column above
the AVSS side. The Miller capacitors sit at the two sides with the nulling resistors beside them, and the rppd string
pieces lie outermost. One tiles::ring surrounds the cell. The cell measures 116.71 × 74.21 um (8661 um²). Routing
runs in metal2 horizontally and metal3 vertically, and every port is labelled on metal in the top cell.

## 3. Figures on the extracted cell

The ota bench (benches/ota.sp with benches/ota_post.tcl) loads the OTA with the first integrator (Cs1 = 1 pF,
Cf1 = 4 pF, 0.2 pF at each summing node, 0.2 pF at each output, and Cs2 = 0.5 pF at the output in phase 1) and drives
IBIAS with an ideal 5 uA sink. The following table gives the figures of `signoff run signoff/sdm.toml` on the extracted
netlist at the five corners of the specification. gain1_db is the least of the three input common modes, and pm1_deg
and cmpm1_deg are the least of the two phases.

| Figure                      | tt     | ss_hot | ff_cold | sf_cold | fs_hot |
|-----------------------------|--------|--------|---------|---------|--------|
| gain1_db (dB)               | 85.21  | 84.86  | 85.10   | 85.40   | 84.51  |
| gain at VCM − 0.3 V (dB)    | 85.21  | 84.86  | 85.10   | 85.40   | 84.51  |
| gain at VCM + 0.3 V (dB)    | 85.63  | 85.23  | 85.55   | 85.91   | 84.83  |
| pm1_deg (deg)               | 79.56  | 78.80  | 77.33   | 82.40   | 74.64  |
| margin in phase 1 (deg)     | 81.23  | 80.22  | 78.79   | 84.45   | 75.50  |
| crossover in phase 2 (MHz)  | 13.99  | 10.19  | 18.06   | 17.34   | 11.09  |
| cmpm1_deg (deg)             | 78.82  | 79.99  | 76.65   | 79.37   | 77.56  |
| ugf1_mhz (MHz)              | 18.52  | 13.38  | 23.85   | 22.77   | 14.40  |
| sr1_v_per_us (V/us)         | 12.15  | 12.04  | 12.44   | 11.78   | 12.72  |
| vocm1_v (V)                 | 1.649  | 1.498  | 1.799   | 1.499   | 1.798  |
| cm1_err_mv (mV)             | 1.37   | 2.00   | 1.37    | 1.22    | 1.76   |
| iavdd1_ua (uA)              | 75.00  | 74.99  | 75.01   | 75.00   | 75.02  |
| vibias1_v (V)               | 2.169  | 1.870  | 2.510   | 1.850   | 2.530  |

The rows ota1_gain (at least 60 dB), ota1_pm (at least 60 degrees), and the project rows ota1_cmfb_pm (at least 45
degrees) and ota1_cm (at most 50 mV) are met at every corner. The supply current of 75 uA is within the 100 uA that
the architecture allocates to this OTA. The unity-gain frequency follows gm1/(2π·Cc). With Cc = 0.94 pF the tt figure of 18.5 MHz stands for gm1 = 109 uS,
a gm/Id of 10.9 at 10 uA a side. The slew rate is the differential output's slope from 20 % to 80 % of a 0.5 V step.
On the schematic at tt the rising side moved at 12.7 V/us and the falling side at 6.6 V/us, because the step's kick
through Cf moves the output common mode and the CMFB then holds back the falling side. Both are below the 21 V/us
that the tail current gives in Cc.

The CMFB margin is read from the closed-loop response of the output common mode to VCM, T = H/(1 − H), because the
CMFB senses the output pins inside the cell and no probe at the pins breaks its loop. On the schematic this read 0.3
to 0.8 degrees above a true loop break at the CMFB diode node in a copy of the cell.

## 4. Faults

The following table gives the faults of this cell. Each patch under tests/faults/ changes both the layout script and
the schematic, and signoff runs it on a copy of the project.

| Fault            | Change                                         | Row   | Schematic run (signoff sim --schematic)         |
|------------------|------------------------------------------------|-------|-------------------------------------------------|
| ota1_miller_half | Miller capacitors 25 × 12.5 um                 | ota1_pm | pm1_deg 56.6 at ff_cold and fs_hot, caught   |
| ota1_tail_eighth | Tail mirror 1 unit in place of 8               | ota1_cm | cm1_err_mv 370 to 545, UGF 4.37 MHz and SR 2.3 to 3.5 V/us at tt, caught |
| ota1_cmfb_open   | Sense gates of both CMFB pairs moved to VCM    | ota1_cm | cm1_err_mv 1593 at tt, caught                 |

## 5. Run time

A run of .ci/run on a clean clone of commit 1a0c73a, held to 2 of the machine's 8 cores, ended SIGNOFF OPEN after
18 min 32 s. Of that, the three faults of this cell took 848 s, the ota bench at five corners 259 s and DRC 94 s.
The faults rerun the ota bench on extracted copies at every corner, and ota1_tail_eighth is the slowest of them
because its slew transient runs with one eighth of the tail current.
