# sdm2_comp report

## 1. Design

sdm2_comp is the modulator's one-bit quantiser. It is a preamplifier, a StrongARM latch and an SR latch, drawn with hv
devices only. Its clock CK is PHI1 (sdm2 design note, section 3). The preamplifier is an NMOS pair XM28/XM29 with the
tail XM27 and the PMOS diode loads XM30/XM31, and its outputs PP and PN drive the latch's input pair XM1/XM2. It draws
a steady current of about 2.5 uA, set by the gate voltage VBN that sdm2_core takes from its IBIAS diode (an NMOS 2/4
diode carrying 5 uA), of which XM27 is a 1/4 copy. PN falls when INP rises, and PP falls when INN rises.

While CK is low every inner node of the latch is reset to AVDD. When CK rises the tail XM0 turns on, the input pair
XM1/XM2 discharges XP and XN at a rate set by PP and PN, and the cross-coupled pairs XM3/XM4 and XM5/XM6 regenerate
until one of ON and OP is at AVSS. ON falls when INP is above INN. Two inverters turn ON and OP into the set S and
reset R of a NOR SR latch, which holds the decision while the latch is reset. D and DB are buffered copies of the SR
latch's outputs, and D = 1 means INP above INN. The schematic is cells/sdm2_comp.spice.

The preamplifier isolates the second integrator from the latch's kickback. When CK rises, the latch's input pair
draws about 0.15 pC into its gates, and it gives the charge back when CK falls. Without the preamplifier this charge
was taken from the second OTA's outputs, whose common mode fell by about 0.55 V when PHI1 rose in the loop at tt
(sdm2 design note, section 4.4). With the preamplifier the charge lands on PP and PN, which recover through the diode
loads, and the inputs see only the preamplifier's own gate capacitance. At tt the preamplifier has a gain of about 6
(PN and PP are 60.6 mV apart for a 10 mV input on the extraction), which also divides the latch's offset and its
sensitivity to layout imbalance by that factor.

The following table gives the ports.

| Port     | Direction | Description                                                  |
|----------|-----------|--------------------------------------------------------------|
| INP, INN | input     | The second integrator's outputs, common mode near VCM        |
| CK       | input     | PHI1. High evaluates, low resets                             |
| D, DB    | output    | Decision and its complement, held from one decision to the next |
| VBN      | input     | Gate voltage of the preamplifier's tail, from a 2/4 NMOS diode at 5 uA (IBIAS in sdm2_core) |
| AVDD     | supply    | 3.0 to 3.6 V                                                 |
| AVSS     | ground    | Substrate and ground                                         |

The following table gives the devices.

| Devices               | Type         | W/L (um) | m | Role                                   |
|-----------------------|--------------|----------|---|----------------------------------------|
| XM27                  | sg13_hv_nmos | 1/4      | 1 | Preamplifier tail, a copy of the IBIAS diode at half its current |
| XM28, XM29            | sg13_hv_nmos | 4/2      | 4 | Preamplifier input pair                |
| XM30, XM31            | sg13_hv_pmos | 1/4      | 1 | Preamplifier diode loads on PN and PP  |
| XM0                   | sg13_hv_nmos | 4/0.45   | 4 | Clocked tail                           |
| XM1, XM2              | sg13_hv_nmos | 4/1      | 4 | Latch input pair, driven by PP and PN  |
| XM3, XM4              | sg13_hv_nmos | 4/1      | 2 | Cross-coupled NMOS                     |
| XM5, XM6              | sg13_hv_pmos | 4/1      | 2 | Cross-coupled PMOS                     |
| XM7 to XM10           | sg13_hv_pmos | 1/0.4    | 1 | Reset of ON, OP, XP and XN             |
| XM11 to XM14          | both         | 1/0.4, 0.5/0.45 | 1 | Inverters from ON and OP to S and R |
| XM15 to XM22          | both         | 2/0.4, 0.5/0.45 | 1 | NOR SR latch                       |
| XM23 to XM26          | both         | 2/0.4, 1/0.45   | 1 | Output inverters                   |

The preamplifier's input pair sets most of the offset. With the kit's mismatch model (7 mV·um for the hv NMOS
threshold) each of its devices has a threshold sigma of 1.24 mV, so the pair alone gives 1.75 mV. The loads add to it
in the ratio of their gm to the pair's, and the latch's own offset is divided by the preamplifier's gain. The latch
pair has m = 4, half of its count before the preamplifier, since the gain makes its mismatch a small part of the
total and a smaller pair puts less charge on PP and PN.

The SR latch is driven through inverters. When ON and OP drove the NAND SR latch of the first schematic directly, each
saw a gate capacitance that depended on the stored state, and the comparator had a systematic offset of 19 mV
towards its last decision at tt. With the inverters both ON and OP see the same load in every state.

## 2. Bench

The comp bench (benches/comp.sp, post script benches/comp_post.tcl) runs on the extracted cell at every corner and
on 20 mismatch samples at tt. Each of INP and INN is driven through 5 kOhm with 0.3 pF to ground, which stands for
the second OTA's output in its hold phase. 5 kOhm is near the 1/gm of that OTA's second stage (7.1 kOhm at tt), which
is its output resistance at the speed of a kick, and 0.3 pF is the load that its bench puts on each output. The
common mode is held by 2.5 kOhm to VCM here and not by the OTA's slow CMFB, so the bench can read a smaller kick than
the loop does (section 3.3). D and DB each drive 20 fF. CK rises in 2 ns at the timing of PHI1.

VBN comes from an sg13_hv_nmos 2/4 diode fed by an ideal 5 uA source, as in sdm2_core. The diode and its source hang
on a supply of their own, so the AVDD current that the bench reports is the comparator's alone.

The deck first finds the trip point by bisection: 14 single decisions from reset between -50 mV and +50 mV, which
close the bracket to 6 uV. It then runs seven CLK periods at 1.024 MHz with the inputs -FS, +1 mV, -1 mV, +FS, -1 mV,
+1 mV and -FS about that trip point, where FS is 2 V differential. The post script prints these figures:

| Figure          | Meaning                                                                                       |
|-----------------|-----------------------------------------------------------------------------------------------|
| comp_offset_mv  | Trip point, the input at which the decision changes                                           |
| comp_tdec_ns    | Largest time from CK's rising 50 % point until D and DB have both crossed 10 % and 90 % of vdd, over the four 1 mV cycles |
| comp_memory     | 1 when every input of the sequence decides correctly, two of the 1 mV ones right after full scale of the other sign |
| comp_iavdd_ua   | Mean AVDD current over five whole periods                                                     |
| comp_kick_mv    | Largest drop of the input common mode (v(inp) + v(inn))/2 within 50 ns after CK rises, below its value where CK passes 10 % of vdd, over the seven cycles |

A decision that is wrong, or later than the phase, counts as memory 0 and as a decision time of the whole phase. A
1 mV cycle that repeats a wrong decision before it leaves D where it was, and counts as the whole phase too. A
full-scale input that decides wrong also reads memory 0, which a latch stuck at one state gives (section 5). The
inputs are applied about the trip point so that a mismatch sample with an offset of several mV still measures the
latch and not its offset.

The bench uses the gear integration method with reltol = 1e-4. Under the trapezoidal rule, one of 20 mismatch samples
stopped with "Timestep too small" at the latch's reset edge, and with gear alone one sample stopped at the rising edge
of the first full-scale cycle. Both ran with these options.

tests/comp_post.test holds the post script to synthetic records (tests/cases/comp/records.tcl). For the kick it reads
a drop of 56.05 mV as 56.05, gives the larger of two unequal kicks in either order, and fails a record that lacks the
v(inn) column or holds a sample that is not a number.

## 3. Figures on the extracted cell

### 3.1 Corners and mismatch

The following table gives the figures of the comp bench on the project's extraction at the seven corners, from
`signoff run signoff/sdm.toml -j 3 --only spec -v` at commit 53b26ff, which met every comparator row.

| Figure                                   | tt     | ss_hot | ff_cold | sf_cold | fs_hot | ss_hot_bcs | ff_cold_wcs |
|------------------------------------------|--------|--------|---------|---------|--------|------------|-------------|
| trip point without mismatch (mV)         | 0.052  | 0.046  | 0.064   | 0.052   | 0.064  | 0.046      | 0.064       |
| decision time, +1 mV (ns)                | 1.568  | 2.916  | 0.896   | 1.674   | 1.727  | 2.916      | 0.896       |
| decision time, -1 mV (ns)                | 1.561  | 2.905  | 0.892   | 1.670   | 1.720  | 2.905      | 0.892       |
| memory                                   | 1      | 1      | 1       | 1       | 1      | 1          | 1           |
| mean AVDD current at 1.024 MHz (uA)      | 3.83   | 3.52   | 4.30    | 3.60    | 4.08   | 3.52       | 4.30        |
| kick on the input common mode (mV)       | 51.09  | 39.15  | 57.02   | 41.27   | 60.79  | 39.15      | 57.02       |

The cell holds no cap_cmim or rppd, so ss_hot_bcs and ff_cold_wcs repeat ss_hot and ff_cold. Every row (comp_tdec at
most 200 ns, comp_offset_sys within 1 mV, comp_memory, comp_iavdd at most 10 uA) is met at every corner. The current
is about 2.5 uA of preamplifier bias and the latch's switching current, against 1.49 uA at tt without the
preamplifier.

The same run gives the mismatch figures. Over 20 mismatch samples at tt the trip point lies between -2.48 and 3.68 mV,
with a mean of 0.49 mV and a sigma of 1.88 mV, and the mean plus or minus three sigma spans -5.14 to 6.12 mV against
the 20 mV of the comp_offset row. Without the preamplifier the sigma was 3.82 mV. Every sample decides correctly in
the memory sequence, its decision time lies between 1.55 and 1.58 ns, its current between 3.72 and 3.85 uA, and its
kick between 50.79 and 51.20 mV.

### 3.2 Crossings

The crossings of the specification's ranges were run once outside CI with
`signoff sim build/crossings/sdm.toml comp --corner NAME --samples 0` at commit 53b26ff. The scratch configuration
differs from signoff/sdm.toml only in its corners. It has ss at -40 C and ff at 125 C, both at 3.0 V with wcs and
with bcs passives, and keeps tt because signoff asks for a typical corner. The following table gives their figures,
and every row is met there too.

| Figure                              | ss_cold_wcs | ss_cold_bcs | ff_hot_wcs | ff_hot_bcs |
|-------------------------------------|-------------|-------------|------------|------------|
| trip point without mismatch (mV)    | 0.046       | 0.046       | 0.040      | 0.040      |
| decision time, largest (ns)         | 2.083       | 2.083       | 2.092      | 2.092      |
| memory                              | 1           | 1           | 1          | 1          |
| mean AVDD current (uA)              | 3.50        | 3.50        | 3.73       | 3.73       |
| kick on the input common mode (mV)  | 39.76       | 39.76       | 51.08      | 51.08      |

### 3.3 Kickback

The kick of the former comparator (commit 0d4eb08, latch pair m = 8 on INP and INN) was measured with this bench on a
scratch copy of that commit, whose instance has no VBN. The following table sets it against the comparator with the
preamplifier and against the loop, all at tt. The bench figures come from `signoff sim signoff/sdm.toml comp --corner
tt --samples 0` with and without `--schematic`. The loop figures are the drop of the second OTA's output common mode
when PHI1 rises, from loop runs of sdm2_core at tt outside CI that are not recorded in the repository.

| Comparator                | Bench, schematic (mV) | Bench, extraction (mV) | Loop (mV)  |
|---------------------------|-----------------------|------------------------|------------|
| without preamplifier      | 269.39                | 254.26                 | 520 to 560 |
| with preamplifier         | 49.99                 | 51.09                  | 37 to 56   |

The bench's source model reads about half of the loop's kick for the former comparator, because it holds the common
mode through 2.5 kOhm to an ideal VCM. With the preamplifier its figure lies within the loop's range. On the
extraction the former comparator kicked 237 to 254 mV in every cycle. With the preamplifier the 1 mV cycles kick 18.7
to 19.1 mV and the full-scale cycles 46 to 51 mV, where one input of the pair is 1 V below the other and the pair
carries its whole tail on one side. The latch's 0.15 pC no longer reaches the inputs, and what remains comes
through the capacitances of the preamplifier pair itself.

### 3.4 Schematic and input capacitance

Against the schematic at tt (the same bench with `--schematic`) the extraction raises the decision time from 1.454 to
1.568 ns and the current from 3.70 to 3.83 uA. The input capacitance of each input, from a 1 MHz AC run of the
extraction at tt with INP 10 mV above INN (scratch deck, not committed), is 0.076 pF both while the latch evaluates
and in reset. Without the preamplifier it was 0.18 pF and 0.06 pF. The second OTA's benches load each output with
0.3 pF in phase 1 and 0.2 pF in phase 2 (sdm2_ota2 report, section 1), which still covers it.

## 4. Layout

layout/sdm2_comp.tcl draws the cell from tiles::pair, tiles::device, tiles::ring and tiles::place, and its size table
is checked against the schematic before anything is drawn (tests/comp_table.test). The cell is 50.28 × 77.64 um over
both rings (3904 um²), with a guard-ring opening of 44.56 × 71.92 um. The left half is the mirror image of the right,
except for the tail XM27 and the VBN track.

From the bottom up, the rows hold the following blocks. The preamplifier's tail XM27 sits on the axis, with VBN
leaving at the bottom edge beside it. Above it run the crossing lines of INP and INN, then the preamplifier pair in two
mirrored common-centroid halves with dummies, then the two diode loads. Above them run the crossing lines of PP and PN,
then the latch pair in two mirrored common-centroid halves, the NMOS latch with the halves of the clocked tail, the
PMOS latch with the reset devices, and the set and reset inverters, the NOR latch and the output inverters. INN enters
at the bottom left and INP at the bottom right, because the left half of the preamplifier pair holds XM29 and PP must
leave on the left, under the latch half that it drives. CK enters at the top centre and reaches the reset gates and the
tail without passing the inputs, and D and DB leave at the top corners. Every inner net is labelled with its
schematic name (TP, PP, PN and the latch's nets).

Each pair crosses its drains in the gap between its halves, with equal lengths of metal2 and metal3 on both nets. Each
pair's gate nets cross below it, behind an AVSS shield in metal2 along the bottom of its bulk ring, so that neither
INP/INN nor PP/PN lies beside the drains above. The preamplifier's sources are bridged in metal2 across the gap and
TP runs down the axis in metal3 to XM27, which makes each input cross TP once. PP and PN run straight up from the
preamplifier's drains through their loads, where gate and drain are joined, to the latch pair's gate buses. The latch
pair's bulk ring is tied to the p+ guard ring through its shield, which runs out to both sides of the ring, because
the loads block the way down.

The latch was sensitive to small differences between its halves before the preamplifier came in. On the former
extraction, 0.1 fF added to one side moved the trip point by about 0.76 mV for INP-XP, 0.67 mV for CK-XP, 0.66 mV for
XP-OP, 0.51 mV for XP to ground and 0.38 mV for TAIL-XP. The preamplifier's gain divides these by about 6 when referred
to the input. The row comp_offset_sys holds the trip point without mismatch within 1 mV at every corner, since the
symmetry check alone does not, and it reads 0.040 to 0.064 mV.

The following table gives the total capacitance of each mirror pair of nets, summed over the extraction's
capacitors.

| Net | C (fF) | Mirror | C (fF) |
|-----|--------|--------|--------|
| INP | 26.472 | INN    | 26.270 |
| PP  | 35.368 | PN     | 35.418 |
| XP  | 14.666 | XN     | 14.677 |
| ON  | 17.359 | OP     | 17.364 |
| S   | 5.333  | R      | 5.333  |
| Q   | 13.998 | QB     | 14.127 |
| NQ  | 2.692  | NQB    | 2.691  |
| D   | 3.231  | DB     | 3.231  |

checks/symmetry.tcl with checks/comp.pairs compares 18 mirror pairs of couplings of 1 fF or more (`make
check-symmetry`). The worst is AVDD-QB 2.301 fF against AVDD-Q 1.998 fF (13.2 %), where the Q and QB lines cross in
the SR latch. The next is INP-TP 1.435 fF against INN-TP 1.290 fF (10.1 %), where the inputs cross TP at the axis on
lines of different length. Every pair that involves XP/XN, PP/PN or ON/OP is within 2.5 %. The same commit passes
`signoff run signoff/sdm.toml -j 3 --only drc,lvs,pex` for sdm2_comp with no DRC violation, 32 devices and 8 ports
matched, and 230.1 fF of wiring.

## 5. Faults

The fault comp_reset_removed (tests/faults/comp_reset_removed.patch) removes the reset devices XM7 and XM8 of ON and
OP from the schematic and the layout. The latch then starts each decision from the state of the last one. In
`signoff run signoff/sdm.toml -j 3 --only faults -v` at commit 53b26ff the fault is caught by comp_memory, which reads
0 at all seven corners.

At sf_cold the patched latch stays at 0 through the whole sequence, because the preamplifier's output swing cannot
turn it over even at full scale. The post script used to refuse that record as a garbled sequence, so the run gave no
value at that corner and the fault was not caught. It now reads a wrong full-scale decision as memory 0 and a 1 mV
cycle that repeats a wrong decision as the whole phase (section 2), and tests/comp_post.test holds it to a record
stuck at 0.

## 6. CI

.ci/run on a clean clone of commit 17b8016, which holds the preamplifier revision and the loop bench of the sdm2
design note (section 4.9), with HOME empty and the run held to cores 0 and 1 by taskset, exited 0 with 628 tests
passed, 0 failed, and SIGNOFF OPEN in 21 min 3 s. Of the signoff groups, drc took 14 s, lvs and pex 9 s each, spec
737 s and faults 66 s. Every comparator row passed there, and the fault comp_reset_removed was caught. The figures
of sections 3 to 5 come from the signoff runs named there, on a working tree pinned to three cores.

.ci/run on a clean clone of commit b3df736, before the preamplifier, with HOME empty and the run held to cores 0 and 1
by taskset, exited 0 with 453 tests passed, 0 failed, and SIGNOFF OPEN in 5 min 1 s. Of the signoff groups, drc took
27 s, lvs and pex 11 s each, spec 128 s and faults 112 s. The comp bench adds 27 runs to spec (seven corners and 20
mismatch samples), each about 5 s of one core on the extraction, and the fault comp_reset_removed adds seven more. In
the spec run of section 3 each comp run took about 6 s of one core.
