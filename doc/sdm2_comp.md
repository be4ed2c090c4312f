# sdm2_comp report

## 1. Design

sdm2_comp is the modulator's one-bit quantiser. It is a preamplifier, a StrongARM latch and an SR latch, drawn with hv
devices only. Its clock CK is PHI1 (sdm2 design note, section 3). The preamplifier is a PMOS pair XM28/XM29 with the
tail XM27 and the NMOS diode loads XM30/XM31, and its outputs PP and PN drive the latch's input pair XM1/XM2. XM32, a
1/4 copy of the 2/4 IBIAS diode of sdm2_core (5 uA) at the gate voltage VBN, feeds the PMOS diode XM33, whose gate
voltage VBP sets XM27 to the same 2.5 uA. The preamplifier therefore draws a steady 5 uA. PN falls when INP rises,
and PP falls when INN rises.

While CK is low the latch's outputs ON and OP and the nodes XP and XN are reset to AVDD. When CK rises the tail XM0
turns on, the input pair XM1/XM2 discharges XP and XN at a rate set by PP and PN, and the cross-coupled pairs XM3/XM4
and XM5/XM6 regenerate until one of ON and OP is at AVSS. ON falls when INP is above INN. Two inverters turn ON and
OP into the set S and reset R of a NOR SR latch, which holds the decision while the latch is reset. D and DB are
buffered copies of the SR latch's outputs, and D = 1 means INP above INN. The schematic is cells/sdm2_comp.spice.

The preamplifier isolates the second integrator from the latch's kickback, and its loads are of the latch pair's
type so that the kickback stays inside the rails. PP and PN sit one NMOS gate-source voltage above AVSS (0.93 V at
tt), and XM1/XM2 mirror the loads. While CK is low XM9 and XM10 pull XP and XN to AVDD, and the tail node TAIL
follows through the pair only until the pair's gate-source voltage falls to its threshold, which is less than 1.1 V
at every corner. The charge that this step couples into PP and PN raises their voltage, and the diode loads, which
conduct more as their node rises, take it. When CK rises TAIL falls back, and the pair restores the charge that this
pulls out of PP and PN. Over the comp bench's sequence PP and PN stay between 0.08 V below AVSS and 1.6 V on the
extraction. The lowest point is the side whose pair device is off at full scale, which sits near AVSS and is pulled
down when CK rises.

The second integrator's outputs see only the preamplifier's gates, 0.084 pF each in both states of the latch. At tt
the preamplifier has a gain of about 2.5 (PP and PN are 24.9 mV apart for a 10 mV input on the extraction), which
divides the latch's offset and its sensitivity to layout imbalance by that factor.

The following table gives the ports.

| Port     | Direction | Description                                                  |
|----------|-----------|--------------------------------------------------------------|
| INP, INN | input     | The second integrator's outputs, common mode near VCM        |
| CK       | input     | PHI1. High evaluates, low resets                             |
| D, DB    | output    | Decision and its complement, held from one decision to the next |
| VBN      | input     | Gate voltage of the preamplifier's bias, from a 2/4 NMOS diode at 5 uA (IBIAS in sdm2_core) |
| AVDD     | supply    | 3.0 to 3.6 V                                                 |
| AVSS     | ground    | Substrate and ground                                         |

The following table gives the devices.

| Devices               | Type         | W/L (um) | m | Role                                   |
|-----------------------|--------------|----------|---|----------------------------------------|
| XM32                  | sg13_hv_nmos | 1/4      | 1 | Bias, a copy of the IBIAS diode at half its current |
| XM33                  | sg13_hv_pmos | 1/4      | 1 | Bias diode, gives VBP                  |
| XM27                  | sg13_hv_pmos | 1/4      | 1 | Preamplifier tail, a copy of XM33      |
| XM28, XM29            | sg13_hv_pmos | 4/2      | 4 | Preamplifier input pair                |
| XM30, XM31            | sg13_hv_nmos | 1/4      | 1 | Preamplifier diode loads on PN and PP  |
| XM0                   | sg13_hv_nmos | 4/0.45   | 4 | Clocked tail                           |
| XM1, XM2              | sg13_hv_nmos | 4/1      | 4 | Latch input pair, driven by PP and PN  |
| XM3, XM4              | sg13_hv_nmos | 4/1      | 2 | Cross-coupled NMOS                     |
| XM5, XM6              | sg13_hv_pmos | 4/1      | 2 | Cross-coupled PMOS                     |
| XM7 to XM10           | sg13_hv_pmos | 1/0.4    | 1 | Reset of ON, OP, XP and XN             |
| XM11 to XM14          | both         | 1/0.4, 0.5/0.45 | 1 | Inverters from ON and OP to S and R |
| XM15 to XM22          | both         | 2/0.4, 0.5/0.45 | 1 | NOR SR latch                       |
| XM23 to XM26          | both         | 2/0.4, 1/0.45   | 1 | Output inverters                   |

With the kit's mismatch model (4.5 mV·um for the hv PMOS threshold and 7 mV·um for the hv NMOS) each device of the
preamplifier pair has a threshold sigma of 0.80 mV, so the pair gives 1.12 mV. Each load has 3.5 mV, which the ratio
of its gm to the pair's (about 0.4, the inverse of the gain) brings to about 2.0 mV at the input for the two. The
latch pair gives 2.5 mV at its gates, or about 1.0 mV at the input. Together these make about 2.5 mV, against the
2.10 mV of the mismatch samples (section 3.1).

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
| comp_rail_excess_mv | Largest rise of any net of the comparator above v(avdd), or fall below AVSS, at any sample of the seven cycles |

A decision that is wrong, or later than the phase, counts as memory 0 and as a decision time of the whole phase. A
1 mV cycle that repeats a wrong decision before it leaves D where it was, and counts as the whole phase too. A
full-scale input that decides wrong also reads memory 0, which a latch stuck at one state gives (section 5). The
inputs are applied about the trip point so that a mismatch sample with an offset of several mV still measures the
latch and not its offset.

The bench uses the gear integration method with reltol = 1e-4. Under the trapezoidal rule, one of 20 mismatch samples
stopped with "Timestep too small" at the latch's reset edge, and with gear alone one sample stopped at the rising edge
of the first full-scale cycle. Both ran with these options.

For the rail excess the deck writes every vector of the seven cycles to a binary raw file, comp_nodes.raw. The post
script reads the nets inside the comparator, v(xdut.NAME), and its ports INP, INN, CK, D, DB and VBN. The model's
inner nodes, such as v(n.xdut.xm1.nsg13_hv_nmos#bi), are not nets of the cell and are left out. The project row
comp_rail_excess holds the figure at 500 mV, below a junction's turn-on and above the latch's own edge overshoot.

tests/comp_post.test holds the post script to synthetic records (tests/cases/comp/records.tcl). For the kick it reads
a drop of 56.05 mV as 56.05, gives the larger of two unequal kicks in either order, and fails a record that lacks the
v(inn) column or holds a sample that is not a number. For the rail excess it reads a net 500.5 mV above AVDD or below
AVSS as 500.50 and one at 499.5 mV as 499.50, gives the larger of two unequal nets in either order and of a rise and
a fall, takes AVDD sample by sample, and fails a raw file that is missing, cut short, not real or without v(avdd), a
port or an inner net. One case runs ngspice on a small deck whose nets peak 420 mV above AVDD and 310 mV below AVSS
on breakpoints, and reads 420.00.

## 3. Figures on the extracted cell

### 3.1 Corners and mismatch

The following table gives the figures of the comp bench on the project's extraction at the seven corners, from
`signoff run signoff/sdm.toml -j 5 --only drc,lvs,pex,spec,faults -v` at commit 6239c91, which met every comparator
row.

| Figure                                   | tt     | ss_hot | ff_cold | sf_cold | fs_hot | ss_hot_bcs | ff_cold_wcs |
|------------------------------------------|--------|--------|---------|---------|--------|------------|-------------|
| trip point without mismatch (mV)         | 0.052  | 0.064  | 0.052   | 0.052   | 0.052  | 0.064      | 0.052       |
| decision time, +1 mV (ns)                | 12.508 | 11.958 | 13.034  | 11.358  | 13.525 | 11.958     | 13.034      |
| decision time, -1 mV (ns)                | 12.347 | 11.917 | 12.919  | 11.211  | 13.441 | 11.917     | 12.919      |
| memory                                   | 1      | 1      | 1       | 1       | 1      | 1          | 1           |
| mean AVDD current at 1.024 MHz (uA)      | 6.17   | 5.81   | 6.72    | 5.98    | 6.40   | 5.81       | 6.72        |
| kick on the input common mode (mV)       | 3.12   | 3.12   | 3.16    | 3.18    | 3.31   | 3.12       | 3.16        |
| rail excess (mV)                         | 292.17 | 265.37 | 304.59  | 254.87  | 321.05 | 265.37     | 304.59      |

The cell holds no cap_cmim or rppd, so ss_hot_bcs and ff_cold_wcs repeat ss_hot and ff_cold. Every row (comp_tdec at
most 200 ns, comp_offset_sys within 1 mV, comp_memory, comp_iavdd at most 10 uA, comp_rail_excess at most 500 mV)
is met at every corner. The current is the preamplifier's 5 uA of bias and the latch's switching current. The
decision takes about 12 ns because the latch pair starts with the small gate-source voltage of the loads it mirrors
and the preamplifier gives it a 1 mV input as about 2.5 mV.

The largest rail excess lies on ON or OP, which overshoot AVDD by 255 to 321 mV on their rising edges when the latch
regenerates. QB undershoots AVSS by 90 to 142 mV, PP and PN stay within 81 mV below AVSS and 1.6 V, and TAIL rises to
at most 1.09 V while CK is low (the bench's comp_nodes.raw at the five distinct corners).

The same run gives the mismatch figures. Over 20 mismatch samples at tt the trip point lies between -5.09 and 2.80
mV, with a sigma of 2.10 mV, and the mean plus or minus three sigma spans -6.65 to 5.96 mV against the 20 mV of the
comp_offset row. Every sample decides correctly in the memory sequence, its decision time lies between 12.04 and
13.25 ns, its current between 6.01 and 6.33 uA, its kick between 3.03 and 3.19 mV and its rail excess between 291.4
and 294.9 mV.

### 3.2 Crossings

The crossings of the specification's ranges were run once outside CI with `signoff sim build/scratch/cross.toml comp
--corner NAME --samples 0` on a working tree whose cells and layout equal commit 6239c91. The scratch configuration
includes signoff/sdm.toml and adds ss at -40 C with wcs passives and ff at 125 C with bcs passives, both at 3.0 V. The
cell holds no passives, so the other two pairings give the same figures and were not run. The following table gives
their figures, and every row is met there too.

| Figure                              | ss_cold_wcs | ff_hot_bcs |
|-------------------------------------|-------------|------------|
| trip point without mismatch (mV)    | 0.052       | 0.046      |
| decision time, largest (ns)         | 12.004      | 11.649     |
| memory                              | 1           | 1          |
| mean AVDD current (uA)              | 5.85        | 6.04       |
| kick on the input common mode (mV)  | 3.20        | 3.17       |
| rail excess (mV)                    | 256.66      | 283.98     |

### 3.3 Kickback

The kick on the bench's inputs is 3.0 to 3.3 mV at every corner, in the 1 mV and the full-scale cycles alike. The
loop bench reads the kick on the second OTA's outputs as x2_kick_mv (sdm2 design note, section 4.9). The latch's
charge reaches the inputs only through the capacitances of the preamplifier pair, whose drains move by no more than
the loads' gate-source voltage.

### 3.4 Schematic and input capacitance

Against the schematic at tt (the same bench with `--schematic`) the extraction changes the decision time from 13.09
to 12.51 ns, the current from 5.96 to 6.17 uA, the kick from 1.55 to 3.12 mV and the rail excess from 328.5 to
292.2 mV. The input capacitance of each input, from a 1 MHz AC run of the extraction at tt with INP 10 mV above INN
(scratch deck, not committed), is 0.084 pF both while the latch evaluates and in reset. The second OTA's benches load
each output with 0.3 pF in phase 1 and 0.2 pF in phase 2 (sdm2_ota2 report, section 1), which covers it.

## 4. Layout

layout/sdm2_comp.tcl draws the cell from tiles::pair, tiles::device, tiles::ring and tiles::place, and its size table
is checked against the schematic before anything is drawn (tests/comp_table.test). The cell is 50.30 × 86.10 um over
both rings (4331 um²), with a guard-ring opening of 44.58 × 80.38 um. The left half is the mirror image of the right,
except for the tail XM27, the bias devices XM32 and XM33 and the VBN and VBP tracks.

From the bottom up, the rows hold the following blocks. The bias diode XM33 sits left of the axis and XM32 right of
it, with VBN leaving at the bottom edge above XM32. Above them the preamplifier's tail XM27 sits on the axis, and VBP
runs in metal3 from XM33, where gate and drain are joined, past XM27's gate to XM32's drain. Above the tail run the
crossing lines of INP and INN, then the preamplifier pair in two mirrored common-centroid halves with dummies, each
in its own n-well, then the two diode loads. Above them run the crossing lines of PP and PN, then the latch pair in
two mirrored common-centroid halves, the NMOS latch with the halves of the clocked tail, the PMOS latch with the
reset devices, and the set and reset inverters, the NOR latch and the output inverters. INN enters at the bottom left
and INP at the bottom right, because the left half of the preamplifier pair holds XM29 and PP must leave on the left,
under the latch half that it drives. CK enters at the top centre and reaches the reset gates and the tail without
passing the inputs, and D and DB leave at the top corners. Every inner net is labelled with its schematic name (TP,
VBP, PP, PN and the latch's nets).

Each pair crosses its drains in the gap between its halves, with equal lengths of metal2 and metal3 on both nets. Each
pair's gate nets cross below it, behind a shield in metal2 along the bottom of its bulk ring, so that neither INP/INN
nor PP/PN lies beside the drains above. The preamplifier pair's shield is AVDD: it runs out to the n+ guard ring on
both sides, and the pair's bulk rings reach the tail's ring in metal1. The latch pair's shield is AVSS and runs out to
the p+ guard ring, because the loads block the way down. The preamplifier's sources are bridged in metal2 across the
gap and TP runs down the axis in metal3 to XM27, which makes each input cross TP once. PP and PN run straight up from
the preamplifier's drains through their loads, where gate and drain are joined, to the latch pair's gate buses. The
loads' sources run out to the p+ guard ring in metal2.

On the extraction of the comparator without a preamplifier, 0.1 fF added to one side moved the trip point by about
0.76 mV for INP-XP, 0.67 mV for CK-XP, 0.66 mV for XP-OP, 0.51 mV for XP to ground and 0.38 mV for TAIL-XP. The
preamplifier's gain divides these by about 2.5 when referred to the input. The row comp_offset_sys holds the trip
point without mismatch within 1 mV at every corner, since the symmetry check alone does not, and it reads 0.046 to
0.064 mV.

The following table gives the total capacitance of each mirror pair of nets, summed over the extraction's
capacitors.

| Net | C (fF) | Mirror | C (fF) |
|-----|--------|--------|--------|
| INP | 26.194 | INN    | 26.043 |
| PP  | 35.343 | PN     | 35.394 |
| XP  | 14.666 | XN     | 14.677 |
| ON  | 17.364 | OP     | 17.359 |
| S   | 5.333  | R      | 5.333  |
| Q   | 13.998 | QB     | 14.127 |
| NQ  | 2.692  | NQB    | 2.691  |
| D   | 3.231  | DB     | 3.231  |

checks/symmetry.tcl with checks/comp.pairs compares 19 mirror pairs of couplings of 1 fF or more (`make
check-symmetry`). The worst is AVDD-QB 2.301 fF against AVDD-Q 1.998 fF (13.2 %), where the Q and QB lines cross in
the SR latch. The next is INP-TP 1.406 fF against INN-TP 1.280 fF (9.0 %), where the inputs cross TP at the axis on
lines of different length. Every pair that involves XP/XN, PP/PN or ON/OP is within 2.5 %. The run of section 3.1
passes drc, lvs and pex for sdm2_comp with no DRC violation, 34 devices and 8 ports matched, and 240.2 fF of wiring.

## 5. Faults

The fault comp_reset_removed (tests/faults/comp_reset_removed.patch) removes the reset devices XM7 and XM8 of ON and
OP from the schematic and the layout. The latch then starts each decision from the state of the last one. In the run
of section 3.1 the fault is caught by comp_memory, which reads 0 at all seven corners.

A patched latch that stays at one state through the whole sequence, because the preamplifier's output swing cannot
turn it over even at full scale, reads memory 0. The post script reads a wrong full-scale decision as memory 0 and a
1 mV cycle that repeats a wrong decision as the whole phase (section 2), and tests/comp_post.test holds it to a record
stuck at 0.

## 6. CI

.ci/run on a clean clone of commit c4eeff2, which holds this revision and its documents, with HOME empty and the run
held to cores 0 and 1 by taskset, exited 0 with 646 tests passed, 0 failed, and SIGNOFF OPEN in 38 min 3 s. Of the
signoff groups, drc took 27 s, lvs 5 s, pex 4 s, spec 1321 s and faults 152 s. Every comparator row passed there,
and the fault comp_reset_removed was caught. By the run folders' file times, the comp bench's 27 runs took 272 s
of one core together (at most 14 s each) and the loop bench's seven runs 1778 s (at most 319 s). Each comp run
writes a binary raw file of about 5.8 MB for the rail excess, which stays in build/.

The run of section 3.1, with five jobs on an 8-core machine that also ran other work, took 818 s for spec and 73 s
for faults.
