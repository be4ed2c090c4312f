# sdm2_comp report

## 1. Design

sdm2_comp is the modulator's one-bit quantiser. It is a StrongARM latch followed by an SR latch, drawn with hv devices
only and no static current. Its clock CK is PHI1 (sdm2 design note, section 3). While CK is low every inner node of
the latch is reset to AVDD. When CK rises the tail XM0 turns on, the input pair XM1/XM2 discharges XP and XN at a rate
set by INP and INN, and the cross-coupled pairs XM3/XM4 and XM5/XM6 regenerate until one of ON and OP is at AVSS. ON
falls when INP is above INN. Two inverters turn ON and OP into the set S and reset R of a NOR SR latch, which holds the
decision while the latch is reset. D and DB are buffered copies of the SR latch's outputs, and D = 1 means INP above
INN. The schematic is cells/sdm2_comp.spice.

The following table gives the ports.

| Port     | Direction | Description                                                  |
|----------|-----------|--------------------------------------------------------------|
| INP, INN | input     | The second integrator's outputs, common mode near VCM        |
| CK       | input     | PHI1. High evaluates, low resets                             |
| D, DB    | output    | Decision and its complement, held from one decision to the next |
| AVDD     | supply    | 3.0 to 3.6 V                                                 |
| AVSS     | ground    | Substrate and ground                                         |

The following table gives the devices.

| Devices               | Type         | W/L (um) | m | Role                                   |
|-----------------------|--------------|----------|---|----------------------------------------|
| XM0                   | sg13_hv_nmos | 4/0.45   | 4 | Clocked tail                           |
| XM1, XM2              | sg13_hv_nmos | 4/1      | 8 | Input pair                             |
| XM3, XM4              | sg13_hv_nmos | 4/1      | 2 | Cross-coupled NMOS                     |
| XM5, XM6              | sg13_hv_pmos | 4/1      | 2 | Cross-coupled PMOS                     |
| XM7 to XM10           | sg13_hv_pmos | 1/0.4    | 1 | Reset of ON, OP, XP and XN             |
| XM11 to XM14          | both         | 1/0.4, 0.5/0.45 | 1 | Inverters from ON and OP to S and R |
| XM15 to XM22          | both         | 2/0.4, 0.5/0.45 | 1 | NOR SR latch                       |
| XM23 to XM26          | both         | 2/0.4, 1/0.45   | 1 | Output inverters                   |

The input pair sets most of the offset. With the kit's mismatch model (7 mV·um for the hv NMOS threshold) each of its
devices has a threshold sigma of 1.24 mV, so the pair alone gives 1.75 mV. The cross-coupled devices add to it, and
they were made 4/1 with m = 2 after the first sizing (pair 4/1 with m = 2, latch 2/1) gave a sigma of 6.0 mV on the
schematic.

The SR latch is driven through inverters. When ON and OP drove the NAND SR latch of the first schematic directly, each
saw a gate capacitance that depended on the stored state, and the comparator had a systematic offset of 19 mV
towards its last decision at tt. With the inverters both ON and OP see the same load in every state.

## 2. Bench

The comp bench (benches/comp.sp, post script benches/comp_post.tcl) runs on the extracted cell at every corner and
on 20 mismatch samples at tt. Each of INP and INN is driven through 5 kOhm with 0.3 pF to ground, which stands for
the second OTA's output in its hold phase, so the latch's kickback reaches the input as it would in the loop. D and
DB each drive 20 fF. CK rises in 2 ns at the timing of PHI1.

The deck first finds the trip point by bisection: 14 single decisions from reset between -50 mV and +50 mV, which
close the bracket to 6 uV. It then runs seven CLK periods at 1.024 MHz with the inputs -FS, +1 mV, -1 mV, +FS, -1 mV,
+1 mV and -FS about that trip point, where FS is 2 V differential. The post script prints these figures:

| Figure          | Meaning                                                                                       |
|-----------------|-----------------------------------------------------------------------------------------------|
| comp_offset_mv  | Trip point, the input at which the decision changes                                           |
| comp_tdec_ns    | Largest time from CK's rising 50 % point until D and DB have both crossed 10 % and 90 % of vdd, over the four 1 mV cycles |
| comp_memory     | 1 when every 1 mV cycle decides correctly, two of them right after full scale of the other sign |
| comp_iavdd_ua   | Mean AVDD current over five whole periods                                                     |

A decision that is wrong, or later than the phase, counts as memory 0 and as a decision time of the whole phase.
The inputs are applied about the trip point so that a mismatch sample with an offset of several mV still measures
the latch and not its offset.

The bench uses the gear integration method with reltol = 1e-4. Under the trapezoidal rule, one of 20 mismatch samples
stopped with "Timestep too small" at the latch's reset edge, and with gear alone one sample stopped at the rising edge
of the first full-scale cycle. Both ran with these options.

## 3. Figures on the extracted cell

The following table gives the figures of the comp bench on the project's extraction at the seven corners, from the
CI run of commit b3df736 on a clean clone (section 6).

| Figure                                   | tt     | ss_hot | ff_cold | sf_cold | fs_hot | ss_hot_bcs | ff_cold_wcs |
|------------------------------------------|--------|--------|---------|---------|--------|------------|-------------|
| trip point without mismatch (mV)         | -0.021 | -0.040 | -0.003  | -0.095  | -0.095 | -0.040     | -0.003      |
| decision time, +1 mV (ns)                | 1.474  | 2.495  | 0.894   | 1.481   | 1.683  | 2.495      | 0.894       |
| decision time, -1 mV (ns)                | 1.476  | 2.492  | 0.895   | 1.468   | 1.672  | 2.492      | 0.895       |
| memory                                   | 1      | 1      | 1       | 1       | 1      | 1          | 1           |
| mean AVDD current at 1.024 MHz (uA)      | 1.49   | 1.24   | 1.90    | 1.22    | 1.77   | 1.24       | 1.90        |

The cell holds no cap_cmim or rppd, so ss_hot_bcs and ff_cold_wcs repeat ss_hot and ff_cold. Over 20 mismatch
samples at tt the trip point lies between -5.84 and 6.76 mV with a sigma of 3.82 mV, and the mean plus or minus three
sigma reaches 12.80 mV against the 20 mV of the comp_offset row. Every sample decides correctly in the memory
sequence, and its decision time lies between 1.47 and 1.50 ns. Every row (comp_tdec, comp_offset, comp_offset_sys,
comp_memory, comp_iavdd) is met.

The crossings of the specification's ranges were run once outside CI with `signoff sim` on a scratch configuration
that differs only in its corners (ss at -40 C and ff at 125 C, both at 3.0 V, with wcs and bcs passives, and ff at
125 C and 3.0 V with typical passives). The following table gives their figures, and every row is met there too.

| Figure                              | ss_cold_wcs | ss_cold_bcs | ff_hot_wcs | ff_hot_bcs |
|-------------------------------------|-------------|-------------|------------|------------|
| trip point without mismatch (mV)    | -0.101      | -0.101      | -0.082     | -0.082     |
| decision time, largest (ns)         | 1.712       | 1.712       | 1.907      | 1.907      |
| memory                              | 1           | 1           | 1          | 1          |
| mean AVDD current (uA)              | 1.14        | 1.14        | 1.43       | 1.43       |

Against the schematic at tt the extraction raises the decision time from 1.17 to 1.47 ns and the current from 0.62 to
1.49 uA. The input capacitance of each input, from a 1 MHz AC run of the extraction at tt with INP 10 mV above INN, is
0.18 pF while the latch is evaluating and holds its decision, and 0.06 pF in reset. The second OTA's benches load
each output with that capacitance (sdm2_ota2 report, section 1).

## 4. Layout

layout/sdm2_comp.tcl draws the cell from tiles::pair, tiles::device, tiles::ring and tiles::place, and its size table
is checked against the schematic before anything is drawn (tests/comp_table.test). The cell is 50.28 × 52.83 um over
both rings (2656 um²), with a guard-ring opening of 44.56 × 47.11 um. The left half is the mirror image of the
right. From the bottom up, the rows hold the input pair, split into two mirrored common-centroid halves with dummies,
the NMOS latch with the halves of the tail, the PMOS latch with the reset devices, and the set and reset inverters,
the NOR latch and the output inverters. CK enters at the top centre and reaches the reset gates and the tail
without passing the inputs. INP and INN enter at the bottom edge, and D and DB leave at the top corners. Every inner
net is labelled with its schematic name.

The latch is sensitive to small differences between its halves. On the extraction, 0.1 fF added to one side moved
the trip point by about 0.76 mV for INP-XP, 0.67 mV for CK-XP, 0.66 mV for XP-OP, 0.51 mV for XP to ground and 0.38 mV
for TAIL-XP. A first drawing with the OTAs' drain crossover gave 0.27 mV, and another that passed the 20 % symmetry
check gave 0.79 mV. The drains now cross with equal lengths of metal2 and metal3 on both nets, the inputs cross below
the pair behind an AVSS shield in metal2, and the two sides of TAIL join in metal4 above the pair. The row
comp_offset_sys holds the trip point without mismatch within 1 mV at every corner, since the symmetry check alone
does not.

The following table gives the total capacitance of each mirror pair of nets, summed over the extraction's
capacitors.

| Net | C (fF) | Mirror | C (fF) |
|-----|--------|--------|--------|
| INP | 26.742 | INN    | 26.868 |
| XP  | 18.942 | XN     | 18.957 |
| ON  | 17.359 | OP     | 17.354 |
| S   | 5.333  | R      | 5.333  |
| Q   | 13.998 | QB     | 14.127 |
| NQ  | 2.692  | NQB    | 2.691  |
| D   | 3.231  | DB     | 3.231  |

checks/symmetry.tcl with checks/comp.pairs compares 15 mirror pairs of couplings of 1 fF or more. The worst is
AVDD-QB 2.301 fF against AVDD-Q 1.998 fF (13.2 %), where the Q and QB lines cross in the SR latch, and every pair
that involves XP/XN, INP/INN or ON/OP is within 1.4 %.

## 5. Faults

The fault comp_reset_removed (tests/faults/comp_reset_removed.patch) removes the reset devices XM7 and XM8 of ON and
OP from the schematic and the layout. The latch then starts each decision from the state of the last one, and a 1 mV
input of the other sign repeats the last decision. On the patched copy's extraction at tt the comp bench reads comp_memory = 0 and a decision
time of 479 ns, and the fault targets the comp_memory row.

## 6. CI

.ci/run on a clean clone of commit b3df736, with HOME empty and the run held to cores 0 and 1 by taskset, exited 0
with 453 tests passed, 0 failed, and SIGNOFF OPEN in 5 min 1 s. Of the signoff groups, drc took 27 s, lvs and pex
11 s each, spec 128 s and faults 112 s. The comp bench adds 27 runs to spec (seven corners and 20 mismatch samples),
each about 5 s of one core on the extraction, and the fault comp_reset_removed adds seven more. The clean-clone run
of commit 4b56b06, before the bench's sequence step was raised from 1 ns to 5 ns, took 5 min 20 s (spec 151 s,
faults 118 s). The last run of the OTAs alone, commit f4ff74a, took 2 min 33 s.
