# sdm2_ota2 report

## 1. Design

sdm2_ota2 is the second integrator's OTA. It has the topology, the ports and the bias scheme of sdm2_ota1 (sdm2_ota1
report, section 1): a fully differential two-stage Miller OTA with a PMOS input pair whose bulk is its own tail, a
continuous-time CMFB made of a differential difference pair, and every PMOS current source from one cascode mirror
biased by 5 uA drawn out of IBIAS through an rppd string. The schematic is cells/sdm2_ota2.spice and the size table
is layout/sdm2_ota2.tcl.

The second integrator's load is lighter than the first's. Cs2 = 0.5 pF and Cf2 = 1 pF, with 0.1 pF at each summing
node, and each output drives 0.1 pF of wiring and the comparator's input. In phase 1 Cs2 samples the first
integrator's output and is off this OTA's summing node, and in phase 2 it is on it. The comparator evaluates in
phase 1 and is reset in phase 2. The comparator of the time these loads were set had an extracted input
capacitance of 0.18 pF and 0.06 pF in those states, and the bench therefore loads each output with 0.3 pF in phase 1
and 0.2 pF in phase 2. The comparator now has a preamplifier whose input is 0.084 pF in both states (sdm2_comp report,
section 3), so these loads are larger than the loop's, and the bench was not changed. With this
lighter load the OTA runs at about half the current of sdm2_ota1. The mirror keeps the bias branch at 5 uA and halves every other branch, the
input pair and the second stage have half the units, and the Miller capacitors are 25 × 25 um with 1/40 nulling
resistors. The unit sizes and current densities are those of sdm2_ota1, so the saturation margins are the same.

The following table gives the devices that differ from sdm2_ota1 and their currents at tt.

| Devices                         | Type          | W/L (um)     | m  | Current     |
|---------------------------------|---------------|--------------|----|-------------|
| MT1, MT2 (tail)                 | sg13_hv_pmos  | 10/1, 20/0.4 | 4  | 10 uA       |
| MS1P, MS2P, MS1N, MS2N          | sg13_hv_pmos  | 10/1, 20/0.4 | 4  | 10 uA each  |
| MC1P, MC2P, MC1N, MC2N          | sg13_hv_pmos  | 10/1, 20/0.4 | 1  | 2.5 uA each |
| M1, M2 (input pair)             | sg13_hv_pmos  | 10/0.5       | 4  | 5 uA each   |
| M3, M4 (first-stage loads)      | sg13_hv_nmos  | 4/2          | 4  | 5 uA each   |
| M5, M6 (second stage)           | sg13_hv_nmos  | 4/1          | 4  | 10 uA each  |
| RZP, RZN (nulling)              | rppd          | 1/40         |    |             |
| CCP, CCN (Miller)               | cap_cmim      | 25 × 25      |    |             |

The supply current is 40 uA at every corner, within the 50 uA that the architecture allocates to this OTA. While the
OTA was sized, a schematic sweep with the former ota deck (scratch runs, not committed) gave 57 degrees of phase
margin at ss with bcs passives for Miller capacitors of 20 × 20 um and 1/30 nulling resistors, which set the
25 × 25 um capacitors and the longer resistors.

## 2. Layout

The layout is drawn by the same script as sdm2_ota1 (sdm2_ota1 report, section 2) and measures 126.32 × 83.14 um
(10502 um²). checks/symmetry.tcl finds its worst mirror pair of couplings at N1P-TAIL 9.17 fF against N1N-TAIL
8.46 fF (7.8 %).

## 3. Figures on the extracted cell

The ota bench prints gain2_db and pm2_deg, and the ota2 bench the second OTA's project rows, measured as for the
first OTA (sdm2_ota1 report, section 3). The step drives Cs2 with a 1 V differential step. The following table gives
the figures of `signoff run signoff/sdm.toml` on the project's extraction at the seven corners, from a clean clone
of commit a7366d4. The phase margins at VCM and at VCM -+ 0.3 V were measured again with the comparator's extracted
input capacitance as load (section 1), by the CI run of commit b3df736, and the other rows did not change.

| Figure                                          | tt          | ss_hot      | ff_cold     | sf_cold     | fs_hot      | ss_hot_bcs  | ff_cold_wcs |
|-------------------------------------------------|-------------|-------------|-------------|-------------|-------------|-------------|-------------|
| gain, least of three input common modes (dB)    | 84.62       | 84.16       | 84.68       | 84.48       | 84.37       | 84.14       | 84.68       |
| gain at VCM - 0.3 V (dB)                        | 84.62       | 84.16       | 84.68       | 84.48       | 84.37       | 84.14       | 84.68       |
| gain at VCM + 0.3 V (dB)                        | 84.77       | 84.44       | 84.78       | 84.65       | 84.53       | 84.42       | 84.78       |
| unity-gain frequency, gain rig (MHz)            | 14.5        | 10.2        | 19.3        | 18.0        | 11.1        | 11.9        | 18.1        |
| phase margin at VCM, least of both phases (deg) | 79.9        | 78.6        | 78.6        | 83.0        | 74.8        | 67.8        | 89.7        |
| phase margin in phase 1 (deg)                   | 81.0        | 78.7        | 79.8        | 85.4        | 74.8        | 67.8        | 94.1        |
| phase margin in phase 2 (deg)                   | 79.9        | 78.6        | 78.6        | 83.0        | 75.4        | 70.0        | 89.7        |
| crossover in phase 2 (MHz)                      | 9.0         | 6.4         | 12.0        | 10.9        | 7.0         | 7.6         | 10.4        |
| phase margin at VCM -+ 0.3 V, least (deg)       | 79.9        | 78.5        | 78.6        | 83.0        | 74.7        | 67.8        | 89.7        |
| CMFB margin, least of both phases (deg)         | 70.3        | 71.4        | 67.1        | 71.0        | 68.5        | 64.6        | 75.5        |
| output common-mode error (mV)                   | 0.15        | 0.31        | 0.04        | 0.09        | 0.27        | 0.32        | 0.04        |
| least vds - vdsat, bottom devices (mV)          | 143         | 118         | 158         | 168         | 106         | 83          | 193         |
| least vds - vdsat, MT1 and MT2 (mV)             | 143         | 118         | 158         | 168         | 109         | 83          | 194         |
| OUTP rising slope (V/us)                        | 6.30        | 6.62        | 5.72        | 5.78        | 6.78        | 6.86        | 5.86        |
| OUTN falling slope (V/us)                       | 2.70        | 2.54        | 2.73        | 2.62        | 2.75        | 3.03        | 2.49        |
| common-mode excursion in the step (mV)          | 101         | 92          | 107         | 108         | 92          | 90          | 114         |
| AVDD current (uA)                               | 40.0        | 40.0        | 40.0        | 40.0        | 40.0        | 40.0        | 40.0        |
| IBIAS pin (V)                                   | 2.313       | 2.041       | 2.634       | 1.982       | 2.693       | 2.091       | 2.586       |

The rows ota2_gain (at least 60 dB) and ota2_pm (at least 60 degrees), and the project rows ota2_pm_cm_edges,
ota2_cmfb_pm, ota2_cm, ota2_sat and ota2_tail_sat, are met at every corner. Phase 2, with Cs2 on the summing node,
gives the smaller margin at five corners. At fs_hot and ss_hot_bcs phase 1 gives it, because the bench's phase 1
load is the larger.

The other crossings of the specification's ranges were run once outside CI, as for the first OTA (commit a7366d4),
and the phase margins again with the comparator's load (`signoff sim` of the ota and ota2 benches on a scratch
configuration, on the working tree that became commit 4b56b06). The following table gives their figures, and every row is met
there too.

| Figure                                          | ss_cold_wcs | ss_cold_bcs | ff_hot_wcs  | ff_hot_bcs  |
|-------------------------------------------------|-------------|-------------|-------------|-------------|
| gain, least of three input common modes (dB)    | 84.48       | 84.48       | 83.81       | 83.80       |
| gain at VCM - 0.3 V (dB)                        | 84.48       | 84.48       | 83.81       | 83.80       |
| gain at VCM + 0.3 V (dB)                        | 84.64       | 84.63       | 84.08       | 84.07       |
| unity-gain frequency, gain rig (MHz)            | 17.0        | 18.3        | 10.6        | 12.2        |
| phase margin at VCM, least of both phases (deg) | 88.0        | 77.1        | 79.6        | 69.1        |
| phase margin in phase 1 (deg)                   | 91.8        | 77.9        | 80.1        | 69.1        |
| phase margin in phase 2 (deg)                   | 88.0        | 77.1        | 79.6        | 71.0        |
| crossover in phase 2 (MHz)                      | 9.9         | 11.5        | 6.6         | 7.8         |
| phase margin at VCM -+ 0.3 V, least (deg)       | 88.0        | 77.1        | 79.6        | 69.1        |
| CMFB margin, least of both phases (deg)         | 75.1        | 67.0        | 71.4        | 64.5        |
| output common-mode error (mV)                   | 0.10        | 0.10        | 0.29        | 0.30        |
| least vds - vdsat, bottom devices (mV)          | 166         | 132         | 141         | 106         |
| least vds - vdsat, MT1 and MT2 (mV)             | 78          | 112         | 143         | 108         |
| OUTP rising slope (V/us)                        | 5.90        | 5.77        | 6.63        | 6.84        |
| OUTN falling slope (V/us)                       | 2.51        | 2.77        | 2.52        | 2.99        |
| common-mode excursion in the step (mV)          | 111         | 105         | 94          | 91          |
| AVDD current (uA)                               | 40.0        | 40.0        | 40.0        | 40.0        |
| IBIAS pin (V)                                   | 1.875       | 1.923       | 2.148       | 2.198       |

## 4. Faults

The fault ota2_miller_half draws the Miller capacitors 25 × 12.5 um. It targets ota2_pm_cm_edges. With the
comparator's load, the CI run of commit 4b56b06 caught it at ss_hot_bcs (50.2 degrees), fs_hot (57.1) and ff_cold
(58.7). The margin stays at 61.4 to 71.4 degrees at the other four corners.
