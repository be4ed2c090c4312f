# sdm2_ota1 report

## 1. Design

sdm2_ota1 is the first integrator's OTA. It is a fully differential two-stage Miller OTA with a PMOS input pair,
NMOS first-stage loads, NMOS common-source second stages with PMOS current-source loads, and a Miller capacitor
from cap_cmim in series with an rppd nulling resistor on each side. The continuous-time CMFB is a differential
difference pair. Two PMOS pairs compare OUTP and OUTN with VCM, the output-side drains are summed into an NMOS diode,
and that diode sets the gates of the first-stage loads. Every PMOS current source comes from one cascode mirror.
IBIAS flows through the reference branch and then through an rppd string, so that the cascode gates sit I·R below
the mirror gate VBP. The schematic is cells/sdm2_ota1.spice and the layout script is layout/sdm2_ota1.tcl. The
second integrator's OTA, sdm2_ota2, has the same topology (sdm2_ota2 report).

The cascodes run at a fifth of the current density of the bottom devices (units of 20/0.4 against 10/1). Their
gate-source voltage is therefore lower than that of the bottom devices by a difference that rises with temperature,
as the bottom devices' vdsat does, and together with the string drop it holds the bottom devices at least 83 mV
above vdsat at every corner (section 4). The input pair has its bulk on its own tail, which removes the body effect
from its gate-source voltage, and it is short (L = 0.5 um), so that the tail source and cascode keep 78 mV over vdsat
with the summing nodes at VCM + 0.3 V at ss, -40 C and 3.0 V. The bulks of the CMFB pairs are tied to their own tail nodes,
and the pairs are 2/1, so that their tail cascodes keep their headroom at 3.0 V.

The following table lists the ports of sdm2_ota1.

| Port       | Direction | Description                                                                  |
|------------|-----------|------------------------------------------------------------------------------|
| INP, INN   | input     | Summing nodes of the first integrator                                        |
| OUTP, OUTN | output    | Integrator outputs                                                           |
| VCM        | input     | Output common-mode reference, gates only                                     |
| IBIAS      | bias      | Sources 5 uA from the OTA into an external sink. The pin sits at 1.98 V to 2.69 V over the seven corners |
| AVDD       | supply    | 3.0 to 3.6 V                                                                 |
| AVSS       | ground    | Substrate and ground                                                         |

The following table gives the devices and their currents at tt.

| Devices                         | Type          | W/L (um)   | m  | Current    |
|---------------------------------|---------------|------------|----|------------|
| MB1 (reference, bottom)         | sg13_hv_pmos  | 10/1       | 2  | 5 uA       |
| MB2 (reference, cascode)        | sg13_hv_pmos  | 20/0.4     | 2  | 5 uA       |
| RB1 to RB4 (cascode bias)       | rppd          | 0.5/24     |    | 5 uA       |
| MT1, MT2 (tail)                 | sg13_hv_pmos  | 10/1, 20/0.4 | 8  | 20 uA    |
| MS1P, MS2P, MS1N, MS2N          | sg13_hv_pmos  | 10/1, 20/0.4 | 8  | 20 uA each |
| MC1P, MC2P, MC1N, MC2N          | sg13_hv_pmos  | 10/1, 20/0.4 | 2  | 5 uA each |
| M1, M2 (input pair)             | sg13_hv_pmos  | 10/0.5     | 8  | 10 uA each |
| M3, M4 (first-stage loads)      | sg13_hv_nmos  | 4/2        | 4  | 10 uA each |
| M5, M6 (second stage)           | sg13_hv_nmos  | 4/1        | 8  | 20 uA each |
| RZP, RZN (nulling)              | rppd          | 1/30       |    |            |
| CCP, CCN (Miller)               | cap_cmim      | 30 × 30    |    |            |
| M7 to M10 (CMFB pairs)          | sg13_hv_pmos  | 2/1        | 2  | 2.5 uA each |
| M11, M12 (CMFB diodes)          | sg13_hv_nmos  | 4/2        | 2  | 5 uA each  |

The supply current is 75 uA, within the 100 uA that the architecture allocates to this OTA.

## 2. Layout

Both OTAs are drawn by layout/sdm2_ota.tcl from a size table, one line a device group, in layout/sdm2_ota1.tcl and
layout/sdm2_ota2.tcl. The script checks every line of the table against the schematic before it draws. The cell
measures 141.80 × 86.01 um (12196 um²). One tiles::ring surrounds it.

The layout is a mirror image about its vertical centre line wherever a P net has an N twin. The mirror is drawn as
three tiles::mirror cells with -shields 1, so that a bus of AVDD lies between every two drain buses. The centre cell
holds the tail and bias branches, and two copies of one side cell, one flipped, hold OUTP with CTP and OUTN with
CTN. A single mirror cannot be made symmetric, because the tail and bias branches are both their own mirror image
and no branch order places both on the centre line. The input pair, the first-stage loads and the second stage are
each split into two common-centroid halves, the left half flipped. CCN is placed as the mirror image of CCP, and the
P routes are mirror images of the N routes except one piece of the N-side net on metal4, 1.8 to 4.2 um long, where
the two cross. Every net of the schematic is labelled in the top cell, so that benches and the extraction read inner
nets by their schematic names.

checks/symmetry.tcl compares every coupling of at least 1 fF in the extracted netlist with its mirror image, and
fails where the two differ by more than 20 % of the larger (make test, on build/extract/sdm2_ota1.spice). The worst
pair is N1P-TAIL at 12.60 fF against N1N-TAIL at 11.89 fF (5.7 %). Before this layout the worst pair was CTP-OUTN at
21.15 fF against CTN-OUTP at 0.17 fF, and 19 of 33 pairs were past 20 %.

## 3. Benches

The ota bench holds the locked figures of both OTAs (open-loop gain at three input common modes and the loop probe
at VCM in both phases), and the ota1 bench holds the first OTA's project rows. The decks are written by
benches/ota_decks.tcl from one template and a table of the two OTAs' loads, and benches/ota_post.tcl prints their
figures. Each deck holds one gain-rig instance and one integrator-rig instance of each OTA that it measures. The
input common mode, the phase configuration, the summing-node level and the injection sources are changed by alter
between runs, so every figure that combines two analyses comes from one instance, and a mismatch sample measures
one OTA.

The first integrator's load is Cs1 = 1 pF, Cf1 = 4 pF, 0.2 pF at each summing node and 0.2 pF of wiring at each
output. In phase 1 the summing node carries 0.2 pF and the output also drives Cs2 = 0.5 pF. In phase 2 the summing
node carries Cs1 + 0.2 pF. The summing nodes are tied through 1 GOhm to VCM plus half the differential output. IBIAS
is an ideal 5 uA sink.

The following table gives how each project figure is measured.

| Figure          | Method                                                                                 |
|-----------------|----------------------------------------------------------------------------------------|
| pm1_cm_edges_deg | Middlebrook probe at the outputs with the summing nodes at VCM - 0.3 V and VCM + 0.3 V, least of both phases |
| cmpm1_deg       | CMFB loop gain T = H/(1 - H) from the closed-loop response H of the output common mode to VCM, least of both phases |
| cm1_err_mv      | Output common mode against VCM at the operating points of both rigs, largest          |
| sat1_mv         | Least vds - vdsat of MB1, MT1, MS1P, MS1N, MC1P and MC1N at the three summing-node levels |
| tailsat1_mv     | Least vds - vdsat of MT1 and MT2 at the three summing-node levels                      |
| sr1_*_v_per_us  | Slope of each output over the 20-80 % window of the differential output, on each edge of a 2 V differential step into Cs1 |
| cm1_step_mv     | Largest excursion of the output common mode during the step                            |

signoff renumbers the devices of an extracted netlist, so vdsat cannot be read from the cell's own devices there.
Each margin is read from a replica, a kit device of the unit's size in the deck whose terminal voltages are copied
from the cell's nets by ideal controlled sources. On the schematic at tt, ss_hot_bcs and sf_cold the replica figures
agree with vds - vdss read from the cell's own devices to all twelve printed digits.

The falling output is first kicked the wrong way through Cs1 and Cf1, then falls fast through the second stage, and
then follows the common-mode loop. Its slope over its own 20-80 % window caught either part, and on two netlists
that are electrically the same it read 3.97 and 146 V/us at ff_cold. Over the differential output's window the two
netlists agree within 0.4 % at every corner. In that window the falling output covers about a quarter of its
swing, and the common-mode loop brings it the rest of the way later, so its slope reads about a quarter of the rising
one. The rising slope was held against a hand calculation on the schematic at tt, over its window from 104.8 to
135.5 ns (the first edge is at 50 ns). MS2P delivers 19.14 uA in the window, M5 takes 0.14 uA and the CMFB gate 0.04 uA,
into the load (0.2 pF plus Cf1 in series with Cs1 and Cpar, 1.139 pF with the device capacitance) and Cc, whose far
plate moves at 0.40 V/us so that it counts as 1.286 pF. That gives 7.82 V/us, and the bench reads 7.82 V/us. The
simpler estimate of 19.9 uA into 1.123 pF plus the whole of Cc (1.355 pF) gives 8.03 V/us, 3 % high.

## 4. Figures on the extracted cell

The following table gives the figures of `signoff run signoff/sdm.toml` on the project's extraction at the seven
corners of signoff/sdm.toml, from a clean clone of commit a7366d4. ss_hot_bcs and ff_cold_wcs are the crossings of
slow transistors with fast passives and the reverse.

| Figure                                          | tt          | ss_hot      | ff_cold     | sf_cold     | fs_hot      | ss_hot_bcs  | ff_cold_wcs |
|-------------------------------------------------|-------------|-------------|-------------|-------------|-------------|-------------|-------------|
| gain, least of three input common modes (dB)    | 85.14       | 84.48       | 85.34       | 85.15       | 84.62       | 84.46       | 85.35       |
| gain at VCM - 0.3 V (dB)                        | 85.14       | 84.48       | 85.34       | 85.15       | 84.62       | 84.46       | 85.35       |
| gain at VCM + 0.3 V (dB)                        | 85.30       | 84.78       | 85.45       | 85.33       | 84.78       | 84.76       | 85.45       |
| unity-gain frequency, gain rig (MHz)            | 23.5        | 15.6        | 31.5        | 32.5        | 16.2        | 16.5        | 39.5        |
| phase margin at VCM, least of both phases (deg) | 86.4        | 84.8        | 84.0        | 90.1        | 79.7        | 71.8        | 93.7        |
| phase margin in phase 1 (deg)                   | 88.6        | 87.2        | 85.5        | 90.9        | 81.5        | 72.6        | 93.7        |
| phase margin in phase 2 (deg)                   | 86.4        | 84.8        | 84.0        | 90.1        | 79.7        | 71.8        | 97.5        |
| crossover in phase 2 (MHz)                      | 16.9        | 11.5        | 22.6        | 22.2        | 12.3        | 12.8        | 24.7        |
| phase margin at VCM -+ 0.3 V, least (deg)       | 86.4        | 84.7        | 83.9        | 90.0        | 79.7        | 71.7        | 93.7        |
| CMFB margin, least of both phases (deg)         | 78.8        | 79.1        | 76.5        | 80.2        | 76.4        | 72.4        | 84.7        |
| output common-mode error (mV)                   | 0.75        | 0.86        | 0.76        | 0.67        | 0.97        | 0.89        | 0.75        |
| least vds - vdsat, bottom devices (mV)          | 143         | 118         | 158         | 168         | 106         | 83          | 193         |
| least vds - vdsat, MT1 and MT2 (mV)             | 143         | 118         | 158         | 168         | 109         | 83          | 194         |
| OUTP rising slope (V/us)                        | 7.70        | 7.69        | 7.97        | 7.53        | 8.06        | 8.34        | 7.22        |
| OUTN falling slope (V/us)                       | 1.94        | 2.02        | 1.85        | 1.74        | 2.21        | 2.15        | 1.88        |
| common-mode excursion in the step (mV)          | 355         | 325         | 372         | 380         | 319         | 306         | 398         |
| AVDD current (uA)                               | 75.0        | 75.0        | 75.0        | 75.0        | 75.0        | 75.0        | 75.0        |
| IBIAS pin (V)                                   | 2.313       | 2.041       | 2.634       | 1.982       | 2.693       | 2.091       | 2.586       |

The rows ota1_gain (at least 60 dB) and ota1_pm (at least 60 degrees), and the project rows ota1_pm_cm_edges (at
least 60 degrees), ota1_cmfb_pm (at least 45 degrees), ota1_cm (at most 50 mV), ota1_sat and ota1_tail_sat (at
least 50 mV) are met at every corner. Phase 2 gives the smaller margin at every corner but ff_cold_wcs. The worst
corner is ss_hot_bcs, where the smaller Miller capacitor and nulling resistor of bcs passives meet slow transistors
at 125 C.

The other crossings of the specification's ranges were run once outside CI, with `signoff sim` on a scratch
configuration of the same benches and netlists (commit a7366d4). The following table gives their figures.

| Figure                                          | ss_cold_wcs | ss_cold_bcs | ff_hot_wcs  | ff_hot_bcs  |
|-------------------------------------------------|-------------|-------------|-------------|-------------|
| gain, least of three input common modes (dB)    | 85.16       | 85.16       | 84.02       | 84.01       |
| gain at VCM - 0.3 V (dB)                        | 85.16       | 85.16       | 84.02       | 84.01       |
| gain at VCM + 0.3 V (dB)                        | 85.33       | 85.33       | 84.30       | 84.29       |
| unity-gain frequency, gain rig (MHz)            | 34.9        | 29.1        | 16.4        | 17.2        |
| phase margin at VCM, least of both phases (deg) | 94.8        | 82.3        | 86.3        | 73.1        |
| phase margin in phase 1 (deg)                   | 94.8        | 83.9        | 88.9        | 74.1        |
| phase margin in phase 2 (deg)                   | 96.2        | 82.3        | 86.3        | 73.1        |
| crossover in phase 2 (MHz)                      | 22.4        | 21.2        | 12.0        | 13.2        |
| phase margin at VCM -+ 0.3 V, least (deg)       | 94.7        | 82.3        | 86.2        | 73.0        |
| CMFB margin, least of both phases (deg)         | 84.1        | 76.2        | 79.4        | 72.5        |
| output common-mode error (mV)                   | 0.67        | 0.68        | 0.92        | 0.94        |
| least vds - vdsat, bottom devices (mV)          | 166         | 132         | 141         | 106         |
| least vds - vdsat, MT1 and MT2 (mV)             | 78          | 112         | 143         | 108         |
| OUTP rising slope (V/us)                        | 7.17        | 7.93        | 7.78        | 8.41        |
| OUTN falling slope (V/us)                       | 1.74        | 1.73        | 2.15        | 2.29        |
| common-mode excursion in the step (mV)          | 394         | 367         | 331         | 310         |
| AVDD current (uA)                               | 75.0        | 75.0        | 75.0        | 75.0        |
| IBIAS pin (V)                                   | 1.875       | 1.923       | 2.148       | 2.198       |

Every row is met there too. The tail margin is least at ss_cold_wcs (78 mV, with the summing nodes at VCM + 0.3 V),
and the phase margin at ff_hot_bcs (73.0 degrees).

## 5. Faults

The following table gives the faults of this cell. Each patch under tests/faults/ changes the size table or the
shared layout script and the schematic, its build remakes only this cell's GDS and extraction, and it targets a
row of the ota1 bench, so that only that bench runs again. The figures are from the same signoff run as section 4.

| Fault            | Change                                              | Row              | Caught                                   |
|------------------|-----------------------------------------------------|------------------|------------------------------------------|
| ota1_miller_half | Miller capacitors 30 × 15 um                        | ota1_pm_cm_edges | 50.1, 57.6 and 58.2 degrees at ss_hot_bcs, fs_hot and ff_cold |
| ota1_tail_eighth | Tail mirror 1 unit in place of 8                    | ota1_cm          | 206 to 312 mV at all 7 corners            |
| ota1_cmfb_open   | Sense gates of both CMFB pairs moved to VCM         | ota1_cm          | 1430 to 1754 mV at all 7 corners          |

## 6. Extraction and run time

signoff simulates the project's own extraction (extract/extract.tcl, `extracted` in signoff/sdm.toml). Magic
extracts the flat cell with parasitic capacitance and no wire resistance, ext2spice merges parallel fingers of equal
size into m, and a filter drops devices with every terminal on one net, gives each merged device the junction areas
of its fingers, adds pre_layout=0 and names the nets after the schematic. The cell then holds 24 MOS devices, as
the schematic does, where Magic's netlist holds 192 transistors, and each net keeps Magic's capacitance within
0.001 % (tests/extract.test, against `signoff extract`). Each rppd body extracts as a node of its own that holds
only capacitance, and ngspice's rshunt ties every node to ground through 1e15 ohm so that the operating point is
not singular.

The benches were run on both extractions at the seven corners with `signoff sim` (scratch configurations that
differ only in `extracted`, commit 9085edd with the post script of a7366d4). Every gain agrees to the printed
0.0001 dB and every margin within 0.0002 degrees. The largest difference of any other figure is 0.85 % (the
common-mode excursion at ff_cold). A first comparison with summing-node ties of 1 TOhm differed by up to 1.24
degrees at ff_cold_wcs, because each device instance on a summing node leaks about a pA through ngspice's gmin, and
the 192-device netlist has eight times as many there. The ties are now 1 GOhm.

The following table gives the time of one corner at tt on one core, plain ngspice on the decks that signoff wrote.

| Deck and netlist                                  | Seconds |
|---------------------------------------------------|---------|
| Former ota deck, first OTA only, signoff's extraction of the former layout | 144.2 |
| ota (both OTAs), own extraction                   | 7.1     |
| ota1, own extraction                              | 4.0     |
| ota2, own extraction                              | 3.7     |
| ota, ota1 and ota2 on signoff's extraction        | 57.8    |

A run of .ci/run on a clean clone of commit 42ed4fb, with HOME empty and held to 2 of the machine's 8 cores by
taskset, ended SIGNOFF OPEN after 2 min 38 s, with 351 tests passed and none failed. Of the signoff groups, drc took
26 s, spec 61 s (the ota, ota1 and ota2 benches at seven corners) and faults 63 s (four OTA faults). An earlier run
of commit a7366d4 on the same two cores took 1 min 57 s. The clean-clone
run of commit b7ef5a1 recorded at the previous landing, with one OTA, signoff's extraction and five corners, took
16 min 20 s on two cores, of which faults took 726 s and spec 249 s.
