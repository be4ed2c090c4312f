# sdm2 design note

## 1. Design

sdm2 is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator sampling at
1.024 MHz with a 4 kHz band (OSR 128). It is a Boser-Wooley loop with integrator gains 0.25 and 0.5 and bottom-plate
sampling. The first integrator has Cs1 = 1 pF and Cf1 = 4 pF on each side. The second integrator has Cs2 = 0.5 pF
and Cf2 = 1 pF on each side, and samples the first integrator's output in phase 1. The common-mode voltage VCM is
made inside sdm2 from AVDD by an rppd divider decoupled by cap_cmim. Of the sub-cells, the two OTAs sdm2_ota1 and
sdm2_ota2 and the comparator sdm2_comp are drawn so far (section 5), and the core sdm2_core exists as a schematic
(section 4.1).

## 2. Ports

The following table lists the ports of sdm2 with the ranges that the design is checked for.

| Port         | Direction | Description                                                                   |
|--------------|-----------|-------------------------------------------------------------------------------|
| AVDD         | supply    | 3.0 to 3.6 V                                                                  |
| AVSS         | ground    | Substrate and ground                                                          |
| VINP, VINN   | input     | Differential input. Full scale is VREFP minus VREFN. The input common mode must lie within VCM ± 0.2 V |
| VREFP, VREFN | input     | References from outside the tile. Their common mode must lie within VCM ± 0.1 V |
| IBIAS        | input     | Sinks 5 uA nominal from relosc's IBOUT into an NMOS diode to AVSS. The pin sits between 0.8 V and 1.3 V |
| CLK          | input     | 1.024 MHz clock from relosc                                                   |
| DOUT         | output    | Bitstream, registered on the rising CLK edge                                  |

The input and reference common modes matter because the first integrator's summing nodes settle at
VCM + Vref,cm − Vin,cm. The ranges above keep them within VCM ± 0.3 V, and the OTA benches measure each OTA's gain,
phase margin and saturation margins at both ends of that range (section 5).

An hv NMOS diode of W/L = 2/4 um carrying 5 uA sat at 1.01 V (ff_cold) to 1.11 V (ss_hot) in a five-corner plain
ngspice probe with the kit's corner models, run while this note was written. The bias block that holds this diode is
not drawn yet.

## 3. Timing

CLK comes from relosc at 1.024 MHz with a 50 % duty cycle, so one period T is 976.6 ns. The clock generator makes two
non-overlapping phases from it. PHI1 is high while CLK is high. In PHI1 Cs1 samples the input, Cs2 samples the first
integrator's output, and the comparator evaluates. PHI2 is high while CLK is low. In PHI2 both sampling capacitors
take the reference that the decision selects and pass their charge into Cf1 and Cf2. Each phase has an early copy
(PHI1E, PHI2E) that opens the summing-node switches TE before the input and reference switches open on PHI1 and PHI2,
so that the charge those switches inject does not depend on the signal (bottom-plate sampling). No switch of one
phase closes until the other phase and its early copy have been low for TNO. The design values are TNO = 10 ns and
TE = 5 ns.

The comparator (sdm2_comp) is clocked by PHI1. It resets while PHI1 is low and decides on PHI1's rising edge, so it
reads the second integrator's output after that integrator has stopped integrating at PHI2's falling edge. Its SR
latch holds the decision D through PHI2, where D steers the reference switches, until the next decision. The output
register takes D on the next rising CLK edge, so DOUT follows the comparator one period later. D = 1 means that the
second integrator's OUTP is above its OUTN.

The following table gives the edges of one period, in ns after the rising CLK edge.

| Time (ns)    | Edge                                                                                     |
|--------------|------------------------------------------------------------------------------------------|
| 0            | CLK rises, PHI2E falls (summing-node switches of both integrators open), DOUT takes D   |
| 5            | PHI2 falls (reference switches open). The second integrator's output is held from here   |
| 15           | PHI1E and PHI1 rise. Sampling starts, and the comparator decides on this edge           |
| 15 to 215    | D settles, within the 200 ns that the comp_tdec row allows                               |
| 488.3        | CLK falls, PHI1E falls (top-plate switches of Cs1 and Cs2 open)                         |
| 493.3        | PHI1 falls (input switches open, the comparator resets)                                 |
| 503.3        | PHI2E and PHI2 rise. The reference selected by D is switched in                          |
| 976.6        | CLK rises and the next period starts                                                     |

Each phase is high for T/2 - TNO, about 478 ns, and the first integrator settles in PHI2 within that time.

### 3.1 Logic models

The clock generator and the output register are written in Verilog (rtl/sdm2_clockgen.v, rtl/sdm2_outreg.v, with the
top rtl/sdm2_logic.v). The generator is built as real logic is, so the gap holds for any CLK duty cycle: PHI1E is
CLK held off while the other pair is busy, each pair's hold falls only after that pair has been low for TNO, and
each phase is its early copy with the falling edge delayed by TE. PHI1B and PHI2B are the plain complements of PHI1
and PHI2. RSTN is an asynchronous active-low reset that clears DOUT at once and lets the phases fall in their normal
order. sdm2 has no reset pin, so RSTN is tied inactive there, and the benches hold it low for more than 15 ns at the
start. The following table gives the ports of sdm2_logic.

| Port                     | Direction | Description                                       |
|--------------------------|-----------|---------------------------------------------------|
| CLK                      | input     | 1.024 MHz clock                                   |
| RSTN                     | input     | Reset, active low, asynchronous                   |
| D                        | input     | The comparator's decision                         |
| PHI1, PHI1E, PHI2, PHI2E | output    | Phases and early phases                           |
| PHI1B, PHI2B             | output    | Complements of PHI1 and PHI2                      |
| DOUT                     | output    | Bitstream, registered on the rising CLK edge      |

Icarus runs the testbench rtl/sdm2_logic_tb.v (tests/rtl.test) over 500 periods at duty cycles of 2 to 98 %, with
three resets and a seeded random D. It checks that the pairs never overlap, that each early phase falls TE before
its phase, that every gap is at least TNO, that DOUT follows D one period later, and that reset gives a known
state. Each property fails on a patched copy under tests/faults (rtl_*.patch).

In ngspice the same Verilog runs through d_cosim, built by Verilator with ngspice's vlnggen script (`make cosim`,
into build/cosim). Verilator keeps the TNO and TE delays with its timing option, so no XSPICE version of the logic
was written. Two obstacles were met and are handled. Verilator keeps only the first value of a rise-and-fall delay,
and it treats a repeated delayed assignment differently from Icarus, so the delay cell rtl/sdm2_falldelay.v uses
neither. And the verilator_shim.cpp of ngspice 45 frees its Verilator context when the model is set up and writes
into it later (valgrind shows the invalid writes), so `make cosim` builds from a corrected copy of it in build/.
tests/phases.test holds the d_cosim edges to Icarus within 5 ps over 20 periods at five duty cycles, and runs
benches/phases.sp. That deck drives an input branch with bottom-plate sampling (transmission gates on PHI1 and PHI2,
NMOS switches on the early phases, a 1 pF cap_cmim) through 2 ns bridges and measures the gaps at the switch gates:
10.0 ns both ways and an early-phase advance of 5.0 ns at tt and 3.3 V (tests/phases.test). The test fails for a
gap more than 1 ns from the Verilog's TNO.

The modulator benches do not use d_cosim. In the loop, where ngspice rejects many trial time steps, the Verilator
model is stepped at trial points that ngspice later rejects and cannot be stepped back ("XSPICE time is behind
vtime" in the log), and the transient stopped with "Timestep too small" at 0.43 us at ff_cold. The same logic is
therefore also written as XSPICE digital gates (benches/sdm2_logic_xspice.spice), which ngspice's event simulator
steps back itself. Each phase and its complement come from one gate on the same inputs, each hold is an OR gate
whose falling edge is delayed by TNO, and each late phase an AND gate whose falling edge is delayed by TE. XSPICE
delays are transport delays, and a new output event drops every later one still queued, so a low pulse shorter than
the delay is swallowed, as in rtl/sdm2_falldelay.v. Every other gate delay is 1 ps, so the edges come 1 to 2 ps
after the Verilog's. tests/xspice_logic.test holds every output edge to Icarus running the Verilog within 5 ps over
20 periods at five duty cycles with resets, and with short CLK and RSTN pulses, and fails on copies with TNO or TE
halved. In the loop at ff_cold the XSPICE logic ran 50 periods where d_cosim had stopped.

### 3.2 Comparator rows

The comparator's rows in signoff/sdm.toml are derived from this timing and from the loop, as follows.

- Decision time (comp_tdec, at most 200 ns). D must be valid before PHI2 rises, which is T/2 after PHI1 rises. At the
  fastest clock that the osc_freq row allows (2.253 MHz divided by two), T/2 is 443.9 ns. Of this, 20 ns is kept for
  the gates that combine D with PHI2 at the reference switches, and half of the remaining 424 ns is given to inputs
  below 1 mV, whose decision takes longer by the latch's regeneration time constant times ln 10 for every decade.
  The other half, rounded down to 200 ns, bounds the decision time at 1 mV of either sign. D changes no earlier than
  15 ns after CLK rises and no later than 215 ns after it, so the output register sees at least 15 ns of hold time
  and more than 600 ns of set-up time at the fastest clock.
- Offset (comp_offset, mean plus or minus three sigma of 20 mismatch samples within ±20 mV). An offset at the
  quantiser is suppressed in the band by the loop, and it moves the second integrator's output by about the same
  amount. The ideal loop (model/loop.tcl offset, section 4) gives the figures in the table below, in units of full
  scale. Up to 0.2 of full scale the SNDR stays within the spread of the three seeded records (81.9 to 87.5 dB), and
  the second integrator's largest output rises from 0.53 to 0.73. The row takes a tenth of that tolerance, 0.02 of
  full scale or 20 mV with VREFP - VREFN = 1 V, so the second OTA's swing is not touched.
- Memory (comp_memory, 1). An input 1 mV past the trip point must decide correctly right after a full-scale input of
  the other sign. Full scale at the comparator is taken as 2 V differential, which is more than the second
  integrator's largest output of about 0.9 of a 1 V full scale in the table below.
- Current (comp_iavdd, at most 10 uA at 1.024 MHz). The architecture allocates 25 uA to the comparator and the logic
  together. The logic drives six phase lines, each estimated at 0.4 pF of switch gates and wiring, which at 3.6 V and
  1.024 MHz take 8.8 uA, plus its own gates. The comparator is given 10 uA of the 25 uA and the logic the other 15 uA.

The following table gives the ideal loop's tolerance to a quantiser offset (`tclsh model/loop.tcl offset`).

| Offset (of full scale) | SNDR at -6 dBFS, seeds 1 to 3 (dB) | Largest second-integrator output, -6 dBFS | Same, -2 dBFS |
|------------------------|------------------------------------|-------------------------------------------|---------------|
| 0                      | 84.4, 85.0, 85.1                   | 0.528                                     | 0.753         |
| 0.01                   | 84.4, 85.6, 83.3                   | 0.512                                     | 0.705         |
| 0.02                   | 86.8, 85.3, 84.8                   | 0.544                                     | 0.734         |
| 0.05                   | 87.4, 87.1, 83.3                   | 0.542                                     | 0.860         |
| 0.10                   | 83.7, 81.9, 81.9                   | 0.625                                     | 0.815         |
| 0.20                   | 85.1, 87.5, 84.9                   | 0.727                                     | 0.911         |

## 4. Loop

The loop is x1 += 0.25 (u - v) and x2 += 0.5 x1 - c2 v, with delaying integrators (the second takes x1 from before
the first one's update) and v = +1 when D = 1, where u, x1 and x2 are differential and in units of full scale. With
a linear quantiser gain k the noise transfer is (1 - z^-1)^2 / (1 + (k c2 - 2) z^-1 + (1 + k/8 - k c2) z^-2), which
is (1 - z^-1)^2 only for k = 8 and c2 = 0.25. A one-bit quantiser has no fixed gain, so the two candidates were
simulated with the ideal loop of model/loop.tcl (`tclsh model/loop.tcl coefficient`), which adds seeded uniform
noise of ±1e-4 to the input and uses the shared SNDR code of model/sndr.tcl:

- c2 = 0.25 gives the textbook noise transfer (1 - z^-1)^2. It needs a reference capacitor Cr2 of a quarter of Cf2,
  one 0.25 pF unit, beside Cs2.
- c2 = 0.5 equals the second integrator's input gain, which Cs2 alone would give by taking the reference itself.

The following table gives the figures.

| c2   | Input (of full scale) | SNDR (dB)               | Largest x1 | Largest x2 |
|------|-----------------------|-------------------------|------------|------------|
| 0.25 | 0.5, seeds 1 to 3     | 84.4, 85.0, 85.1        | 0.685      | 0.528      |
| 0.25 | 0.7                   | 80.3                    | 0.765      | 0.682      |
| 0.25 | 0.8                   | 77.6                    | 0.748      | 0.718      |
| 0.25 | 0.9                   | 70.7                    | 0.761      | 1.069      |
| 0.25 | 0.95                  | 63.9                    | 0.776      | 1.972      |
| 0.5  | 0.5, seeds 1 to 3     | 81.1, 81.2, 78.5        | 0.808      | 0.713      |
| 0.5  | 0.7                   | 81.0                    | 0.986      | 0.775      |
| 0.5  | 0.8                   | 77.4                    | 1.060      | 0.827      |
| 0.5  | 0.9                   | 69.6                    | 1.157      | 1.111      |
| 0.5  | 0.95                  | 63.7                    | 1.228      | 1.911      |

c2 = 0.25 is chosen. It gives 3 to 6 dB more at -6 dBFS and smaller integrator outputs. The loop is stable up to an
input of about 0.8 of full scale, where x2 stays under 0.72. At 0.9 and above x2 grows and the SNDR falls, and
inputs there are outside the design's range.

### 4.1 Core schematic

cells/sdm2_core.spice holds the loop as a schematic. It is not drawn yet. Both integrators use bottom-plate
sampling, and every capacitor is a number of 0.25 pF cap_cmim units of 12.85 × 12.85 um: Cs1 is 4 units and Cf1 16
on each side, Cs2 2 units, Cr2 1 unit and Cf2 4 units. In PHI1 the bottom plate of Cs1 takes the input through a
transmission gate while PHI1E holds its top plate at VCM. In PHI2 the bottom plate takes VREFP or VREFN through
transmission gates and PHI2E connects the top plate to the summing node. Cs2 samples the first integrator's output
through an NMOS switch and goes to VCM in PHI2, and Cr2 sits at VCM in PHI1 and takes the selected reference in PHI2.
The top-plate switches are single NMOS devices of 4/0.45, whose on-resistance at a 1.8 V source with 3.0 V of gate
drive is 4.8 kOhm at ss and 125 C (a .op of the kit device, 4.8 ns with Cs1). RA and RB, the reference phases, are
PHI2 gated by D and DB in two NAND gates and inverters. The first integrator gains +0.25 (VIN - VREF) on OUTP -
OUTN, and the second +0.5 x1 - 0.25 VREF, with D = 1 selecting VREFP on the P side.

The bias block mirrors the current that sinks into IBIAS (an NMOS diode of 2/4 decoupled by a cap_cmim of 20 × 20 um)
into two copies that draw 5 uA out of each OTA's IBIAS pin. VCM comes from 16 rppd segments of 0.5/40 (20.5 kOhm each,
about 10 uA at 3.3 V) and is decoupled by a cap_cmim of 60 × 60 um.

tests/core_loop.test runs benches/core_loop.sp, the core with the XSPICE logic, for 60 periods at tt with a DC input
of a quarter of full scale. Over the 50 periods after the first 10 the mean of DOUT must lie within 0.16 of 0.25,
which is the bound that the first integrator's charge balance gives with |x1| under one full scale.

### 4.2 Runs at ss_hot outside CI

benches/core_loop.sp was run once at ss_hot (mos_ss, wcs passives, 125 C, 3.0 V) for 100 periods with DC inputs, with
the input common mode at VCM - 0.2 V and VCM + 0.2 V against the reference common mode at VCM - 0.1 V and VCM + 0.1 V,
and with the fault ota1_tail_eighth applied to a copy of the schematic (scratch decks in /tmp on the working tree
of this section's commit). The following table gives the mean of DOUT (as ±1) over the last 90 periods. Every run
completed, and the loop tracks the input over the stable range within 0.011 of full scale at every common mode.

| Input (of full scale) | Input and reference common mode (V from VCM) | Mean of DOUT |
|-----------------------|----------------------------------------------|--------------|
| -0.8                  | 0, 0                                         | -0.800       |
| -0.5                  | 0, 0                                         | -0.489       |
| 0                     | 0, 0                                         | 0.000        |
| +0.5                  | 0, 0                                         | +0.489       |
| +0.8                  | 0, 0                                         | +0.800       |
| +0.25                 | -0.2, -0.1                                   | +0.244       |
| +0.25                 | -0.2, +0.1                                   | +0.244       |
| +0.25                 | +0.2, -0.1                                   | +0.244       |
| +0.25                 | +0.2, +0.1                                   | +0.244       |
| +0.5, ota1_tail_eighth | 0, 0                                        | +0.489       |
| -0.8, ota1_tail_eighth | 0, 0                                        | -0.778       |

With the first OTA's tail cut to an eighth the loop still tracks a DC input, 0.022 off at -0.8, so a DC check does
not catch that fault. The sndr deck does, though not through SNDR. With the fault on a copy of the schematic at
ss_hot (scratch run outside CI, working tree of the commit that added section 4.6) the noise sizing stopped the run
before the transient: the first OTA's noise bandwidth fell from 35.4 to 2.9 MHz, and its integral to 100 times that
still grew by 3.1 % in its top octave, past the sizing's 1 %. No SNDR figure of the faulty loop was therefore taken.

### 4.3 Cost per cycle

The following table gives the cost of the loop's transient on one core. The core_loop rows come from
benches/core_loop.sp with a tone of -6 dBFS, the XSPICE logic, `set xtrtol=7` and a largest step of 10 ns, as the
difference between 100 and 50 periods divided by 50 (runs in /tmp, not in CI, on the working tree of the commit that
added them). The sndr rows come from the sndr deck as it now stands, with its noise sources. The two plain sndr
rows are the difference of the CPU time of a 110-period and a 60-period run divided by 50, and the sndr record rows
are the CPU time of a whole record of 8448 periods divided by 8448, all on a machine that ran seven or eight sndr
runs at the same time (runs in /tmp and build/signoff on the working tree of this section's commit, section 4.7).
The merged extractions were put in place of the schematics of sdm2_ota1, sdm2_ota2 and sdm2_comp by hand, because
signoff uses the extracted cells only with a layout of sdm2_core.

| Deck       | Netlist                                        | Corner  | Largest step | Core-s per cycle | Steps per cycle |
|------------|------------------------------------------------|---------|--------------|------------------|-----------------|
| core_loop  | schematic                                      | tt      | 10 ns        | 0.757            | 220             |
| core_loop  | schematic                                      | ss_hot  | 10 ns        | 0.683            | 214             |
| core_loop  | schematic                                      | ff_cold | 10 ns        | 0.866            | 230             |
| core_loop  | merged extractions of both OTAs and sdm2_comp  | tt      | 10 ns        | 0.732            | 218             |
| sndr       | schematic                                      | tt      | 2 ns         | 0.967            | not counted     |
| sndr       | merged extractions of both OTAs and sdm2_comp  | tt      | 2 ns         | 1.087            | not counted     |
| sndr record | schematic                                      | tt      | 2 ns         | 0.967            | not counted     |
| sndr record | schematic                                      | ss_hot  | 2 ns         | 0.948            | not counted     |
| sndr record | schematic                                      | ss_hot  | 10 ns        | 0.462            | not counted     |

The noise sizing adds about 5 core-seconds to a run. A record of 8192 periods after 256 of start-up thus costs
about 136 core-minutes at tt on the schematic and 153 on the merged extractions, six to seven times the figure of
the whole-loop probe in the architecture (0.148 to 0.175 core-s per cycle at about 95 steps a cycle) and more than
one signoff run may take. The transistor comparator costs about 30 % (0.49 against 0.72 core-s per cycle with a
behavioural comparator and ideal phases, 50 periods each, at 10 ns). At 10 ns the largest step alone set 98 of the
220 steps a cycle, and about 128 of the 220 fall in the 30 ns after each CLK edge, so a step above 10 ns, once the
transient runs at one, saves at most about 30 %. The step from 2 to 10 ns halves the cost (ss_hot records).

Of the cost of a step, 85 to 87 % is device evaluation, at 4.1 Newton iterations a step and 13 % rejected steps (tt,
10 ns). The flattened loop holds 124 PSP transistors, 60 cap_cmim units and 28 rppd, and about 1190 unknowns, of
which 868 are internal nodes of the PSP devices (gate resistance and bulk network of the hv model card). By block,
the OTAs take about 45 % of the device evaluation, the comparator 26 % and the switches, gating and bias 29 %.

#### 4.3.1 With the preamplified comparator

The following table gives the cost of the loop with the preamplified comparator of commit 3e9f328, whose loads were
PMOS diodes, on the schematic at tt. These runs were not repeated with the present comparator (section 4.9). Each figure is the difference of the CPU time of a 150-period and a 50-period run divided by 100, and the steps
a cycle come from ngspice's `rusage` counts in the same way. The runs are copies of the sndr deck that signoff wrote,
with the noise sources set to 130 uV in place of the sizing lines, one core each on a machine that also ran other
work (scratch runs, working tree of this section's commit). "Pulse phases" replaces the XSPICE logic and its bridges
by six pulse sources with 2 ns edges at the logic's times, and "noise step at 10 ns" moves the step of the trrandom
sources from the middle of the CLK edge to 10 ns after it.

| Logic    | Noise step        | Solver       | Largest step | Core-s per cycle | Steps per cycle |
|----------|-------------------|--------------|--------------|------------------|-----------------|
| XSPICE   | mid CLK edge      | default      | 10 ns        | 0.672            | 249             |
| XSPICE   | mid CLK edge      | default      | 50 ns        | 0.529            | 185             |
| XSPICE   | 10 ns after CLK   | KLU          | 50 ns        | 0.414            | 189             |
| pulse    | at the CLK edge   | default      | 10 ns        | 0.493            | 259             |
| pulse    | at the CLK edge   | default      | 50 ns        | 0.407            | 194             |
| pulse    | 10 ns after CLK   | default      | 50 ns        | 0.379            | 171             |
| pulse    | 10 ns after CLK   | KLU          | 50 ns        | 0.355            | 171             |

The following table gives the cost per corner of the XSPICE form at 50 ns with pivrel 0.1, the form of the records
of section 4.4.2. The first rows are 300-period runs with fixed sources, whose CPU time is divided by 300 (start-up
included), and the last rows are whole records of 8448 periods with their noise sizing.

| Run                      | Corner          | Core-s per cycle | Steps per cycle |
|--------------------------|-----------------|------------------|-----------------|
| 300 periods              | tt              | 0.435            | not counted     |
| 300 periods              | ss_hot          | 0.412            | not counted     |
| 300 periods              | ff_cold         | 0.479            | not counted     |
| 300 periods              | tt at -40 C     | 0.470            | not counted     |
| whole record, seed 2     | tt              | 0.491            | 185             |
| whole record, seed 1     | ff_hot_bcs      | 0.463            | 177             |

The two whole records of section 4.4.2 (50 ns, pivrel 0.1, with their noise sizing) took 0.463 core-s a cycle at
177 steps a cycle at ff_hot_bcs and 0.491 at 185 steps at tt with seed 2. The preamplifier and the smaller latch pair cost more steps at 10 ns than the earlier
comparator did (249 against 220 a cycle). At 50 ns about 135 of the 185 steps a cycle fall in the 30 ns after the
two CLK edges. Where the noise step and the pulse edges met at the same instant, their breakpoints differed by
0.01 to 0.04 fs, and ngspice restarted its step at a tenth of that gap and doubled it about 25 times, which is about
30 steps a cycle. Moving the noise step away from the edges removed them in the pulse form, and gained nothing in
the XSPICE form, whose noise step sits between breakpoints already. The XSPICE logic costs 10 % more steps and 14 %
more core-seconds than pulse phases, because each of its 1 ps gate delays adds a breakpoint after every phase edge.

No lever reached the 0.3 core-s a cycle that the architecture's CI budget assumes, and none was kept: the cheapest
forms were measured on runs that were not whole records, no SNDR comparison was made on them, and every form at
50 ns still stops (section 4.4.2). The merged extractions were not measured with this comparator. Pulse phases would
also change the architecture's logic models of the long benches, which takes a review of its own.

### 4.4 Stops of the transient

The transient of the loop stops now and then with "Timestep too small", Newton failing even at a step of 1e-20 s,
almost always with "cause unrecorded". Section 4.4.1 gives the mechanism, which was found with the comparator as it
was before its preamplifier (section 4.9). Section 4.4.2 gives the stops with the preamplified comparator, and no
cure was found that the project can apply.

With the earlier comparator, at a largest step of 50 or 100 ns the loop stopped between 0.5 and 19 us, at 10 ns
the sndr deck at tt stopped at 1.542 ms (in its noise-sized form, 13 minutes into a record), and at ff_cold at 10 ns
it stopped within 3 to 250 us in 20 of the 24 variants of the table below. Each of the eight stops whose time was set against the clock (seven at ff_cold and the tt record) fell in the
ramp of a phase edge: PHI1 rising (16 ns after CLK rises), PHI1 falling (8 ns after CLK falls) or PHI2 rising (17 ns
after CLK falls).

An earlier bisection at tt with largest steps of 20 and 50 ns (scratch decks, 50 periods) placed the stops 48 to 53 ns
after a rising CLK edge and found the comparator's kickback onto the second OTA's outputs. This note first gave its
recovery as about 40 ns, which is wrong: the output common mode takes 134 to 333 ns to come back within 5 mV
(section 4.9). The loop ran through at 20 or 50 ns with the comparator behind ideal unity buffers,
with a behavioural comparator, or with a behavioural second OTA.

The following table gives the runs of the sndr deck at ff_cold made for this section (one-core runs of scratch
copies of the deck that signoff wrote, to 200, 300 or 600 us, largest step 10 ns unless the variant says
otherwise, working tree of this section's commit). A run that reached its end is marked "ran".

| Variant                                                                        | Stop (us) |
|--------------------------------------------------------------------------------|-----------|
| the deck as signoff wrote it                                                   | 22.0      |
| 10 fF to ground on every inner node of the comparator and the NAND gates       | ran 200   |
| 10 fF on the regenerative latch's nodes (TAIL, XP, XN, OP, ON) alone           | ran 200   |
| 10 fF on the SR latch's nodes alone                                            | 3.4       |
| 10 fF on NQ and NQB alone                                                      | 18.6      |
| 2 fF on every inner node of the comparator and the NAND gates                  | 99.6      |
| sdm2_comp's extracted capacitance (2.7 to 23 fF) on its inner nodes            | 58.6      |
| D through 10 kOhm and 1 pF into the adc_bridge                                 | 31.3      |
| no adc_bridge on D (DOUT constant)                                             | 152.4     |
| comparator behind ideal unity buffers                                          | 79.1      |
| noise sources step 10 ns after CLK rises                                       | 6.9       |
| no noise sources                                                               | 65.4      |
| phase edges of 5 ns                                                            | 17.1      |
| gmin 1e-12 (default), 1e-9, 1e-8                                               | 37.6, 165.5, 10.8 |
| reltol 1e-4                                                                    | 116.7     |
| chgtol 1e-16                                                                   | 178.2     |
| abstol 1e-11 and vntol 1e-5                                                    | 149.9     |
| rshunt 1e9                                                                     | 113.8     |
| method gear                                                                    | 13.2      |
| trtol 1 (no xtrtol)                                                            | 247.6     |
| trtol 1 and 10 fF on the regenerative latch's nodes                            | ran 300   |
| largest step 2 ns                                                              | ran 300   |
| ff at 27 C, 3.6 V                                                              | ran 300   |
| ff at -40 C, 3.3 V                                                             | 113.8     |
| tt at -40 C, 3.3 V                                                             | 17.1      |
| tt at -40 C with rshunt 1e9, with gmin 1e-8                                    | ran 300, ran 300 |
| tt at -40 C with abstol 1e-9 and vntol 1e-4, with reltol 1e-2                  | 80.6, 52.7 |

The stops followed the temperature. At 27 C the deck ran 1 ms at tt and at ss_hot (125 C) with and without the
comparator's extracted capacitance, and 300 us at ff and 3.6 V, while tt at -40 C stopped after 17 us. Where a
variant ran, the same change failed at the other corner or at another time, and the place of a stop moved with any
change of the circuit. The sndr deck therefore runs at a largest step of 2 ns, which ran 300 us at ff_cold and costs
2.05 times the 10 ns step on the same deck at ss_hot (section 4.3). It does not remove the stops either. Section 4.7
gives what the full records did.

#### 4.4.1 Mechanism

The mechanism was found on three decks that stop in the same place in every run, with the earlier comparator:
the sndr deck at tt and -40 C (136.246 us) and at ff_cold (127.947 us), both at a 10 ns largest step, and the loop
of core_loop.sp at tt with a scratch preamplifier and a latch pair of m = 2, which stopped at 70.2 ns. Each of the
first two costs about 90 core-seconds and the third about 2. The ngspice binary and libngspice are stripped, so the
evidence comes from a library loaded with LD_PRELOAD that traps the floating-point exceptions (invalid operation,
overflow, division by zero) and names the object, offset and device of each, from gdb breakpoints in the PSP
model's compiled code, and from reading ngspice's source (DCtran in dctran.c, NIiter in niiter.c, NIconvTest in
niconv.c, OSDIload in osdiload.c). The following was seen.

- In each stop, a Newton iteration of one time step does not converge. It oscillates for 24 to 94 iterations
  (NIiter allows at least 100 in a transient, whatever itl4 says) and then diverges to node voltages of 1e5 to
  1e10 V. The largest values sit on the PSP model's internal bulk nodes. At tt and -40 C this happened in the step to
  136.2468 us (0.379 ns), in the comparator's reset device XM10, and at ff_cold in the step to 127.9473 us
  (0.445 ns), in XM2 of the first OTA.
- At that iterate the PSP model takes the square root of a negative number. On the 2-second deck the call is the
  junction model's SRH term, sqrt(1 - 2 psi*/(Vbi - Vj)), in the reference switch XR2PAP, with the ratio at
  1 + 4e-7 because Vj was computed from a junction voltage near 1e5 V. This is the first non-finite quantity: no
  overflow, division by zero or invalid operation occurs in the transient before it, and none occurs in the sparse
  LU solve. The pivots read at the factorisation during the oscillation are the same as in healthy steps.
- ngspice does not put the last accepted solution back after a failed step. DCtran cuts the step by 8 and calls
  NIiter again, which loads the devices at the last iterate, and the OSDI models read that iterate (prev_solve is
  CKTrhsOld) with no predictor. Every retry therefore starts from NaN, down to a step of 1e-20 s, and the run stops.
  NIconvTest returns on the NaN before it records a node, which is why the log says "cause unrecorded", and the
  node that ngspice names ("node d is nan") is only the first in its order.
- A copy of the run in which the shim put the last accepted solution back after each failed step ran through on
  both 10 ns decks (with 2 restores at tt and -40 C and 1 at ff_cold) and on the tt deck at 27 C with a 25 ns
  largest step, which otherwise stops at 7.377 us and needed 30 restores. That copy alters the simulator and is a
  test of the mechanism, not a cure that a bench can use.

The cure therefore lies in the simulator: a failed Newton iteration must not leave its iterate as the start of the
retry, or the model must limit its junction voltages. Neither is in the project's reach, because signoff runs the
installed ngspice. The options of the deck only move the place where Newton diverges. On the two 10 ns decks
`option pivrel=0.1` and `option pivtol=1e-10` ran through, `option gmin=1e-9` ran through at tt and -40 C and stopped at
ff_cold at 149.9 us, and KLU, set just before the transient, stopped at 62.5 and 84.0 us. tests/stops.test keeps
the two decks and one of the preamplified comparator (section 4.4.2) in tests/cases/stops. It expects each to run
to 250 us, and its cases are listed misses in tests/misses until the stops are cured.

#### 4.4.2 Stops with the preamplified comparator

The comparator's preamplifier removed the kickback, but not the stops. The following table gives the runs of the sndr
deck with the preamplifier of commit 3e9f328, whose loads were PMOS diodes, and the stops per 1000 periods, counted
from the start of the transient. They are scratch copies of the deck that signoff wrote for the schematic, one core
each, and they were not repeated with the present comparator (section 4.9). The crossings ss_cold_wcs (ss, -40 C, 3.0
V, wcs passives) and ff_hot_bcs (ff, 125 C, 3.0 V, bcs passives) were added to a scratch configuration for these runs.

| Deck form                                        | Corner      | Seed | Largest step | Result                          | Periods run | Stops per 1000 periods |
|--------------------------------------------------|-------------|------|--------------|---------------------------------|-------------|------------------------|
| sndr record, pivrel 0.1                          | tt          | 1    | 50 ns        | stopped at 1911.14 us           | 1957        | 0.51                   |
| sndr record, pivrel 0.1                          | tt          | 2    | 50 ns        | whole record, sndr_db 82.515    | 8448        | 0                      |
| sndr record, pivrel 0.1                          | tt          | 3    | 50 ns        | stopped at 951.18 us            | 974         | 1.0                    |
| sndr record, pivrel 0.1                          | ss_hot      | 1    | 50 ns        | stopped at 5186.61 us           | 5311        | 0.19                   |
| sndr record, pivrel 0.1                          | ff_cold     | 1    | 50 ns        | stopped at 40.05 us             | 41          | 24                     |
| sndr record, pivrel 0.1                          | ss_cold_wcs | 1    | 50 ns        | stopped at 319.43 us            | 327         | 3.1                    |
| sndr record, pivrel 0.1                          | ff_hot_bcs  | 1    | 50 ns        | whole record, sndr_db 79.011    | 8448        | 0                      |
| sndr record, pivrel 0.1                          | ff_cold     | 1    | 10 ns        | stopped at 26.37 us             | 27          | 37                     |
| fixed sources, default options                   | tt, ff_cold, tt at -40 C | 1 | 10 ns | ran                         | 150 each    | 0                      |
| fixed sources, default options                   | tt          | 1    | 50 ns        | ran                             | 150         | 0                      |
| fixed sources, noise step 10 ns after CLK        | tt          | 1    | 50 ns        | stopped at 87.90 us             | 90          | 11                     |
| fixed sources, pivrel 0.1                        | tt, ss_hot, ff_cold, tt at -40 C | 1 | 50 ns | ran                | 300 each    | 0                      |
| fixed sources, KLU                               | tt, ss_hot, tt at -40 C | 1 | 50 ns | ran                       | 300 each    | 0                      |
| fixed sources, KLU                               | ff_cold     | 1    | 50 ns        | stopped at 278.40 us            | 285         | 3.5                    |
| loop bench (section 4.9), schematic              | ff_cold_wcs | 1    | 10 ns        | stopped at 76.19 us             | 78          | 13                     |
| loop bench, schematic and extraction             | seven corners | 1  | 2 ns         | ran                             | 100 each    | 0                      |

The sndr records ran with their noise sizing, as signoff writes the deck. The rows with fixed sources are the
cost runs of section 4.3, whose sources were set to 130 uV without the sizing lines. The seven sndr records ran side
by side on a machine that also ran other work (8 to 16 processes on 8 cores).

Before the preamplifier, the records of section 4.7 at 2 ns gave 1 stop in 40260 periods at tt (0.025 per 1000
periods), none in 8448 at ss_hot, and a stop after 90 periods at ff_cold (11 per 1000). At 10 ns the tt record
stopped after 1579 periods (0.63 per 1000) and ff_cold after 23 (44 per 1000).

Three attempts are recorded: the comparator's preamplifier, `option pivrel=0.1` at a 50 ns largest step, and the
same at 10 ns. None of them gave a whole record at ff_cold, and the sndr, fft_gap and sndr_stretch rows stay in
signoff/pending with this reason.

### 4.5 sndr deck

benches/sndr.sp runs the core with the XSPICE logic at -6 dBFS with the tone on bin 8 of the bench's clock, drops
256 periods and keeps 8192 samples of DOUT, one a period, half a period after each rising CLK edge. The period is read
from the CLK source. Before the transient the control script sizes the two noise sources at the run's corner
(section 4.6), with the loop left out of the netlist by `.if (nz_sizing == 0)` because the switched-capacitor loop
has no operating point for .noise. The transient steps at 2 ns at most (section 4.4), and the control script stops
the run with an error when the transient ends before the last sample. It also windows the same record with the
periodic Hann window and runs ngspice's fft on it with its own window off. benches/sndr_post.tcl takes the clock from
the record's sample spacing and prints sndr_db from model/sndr.tcl, the SNDR of ngspice's spectrum under the same
bin rules, and fft_gap_db, their difference. tests/sndr_post.test holds the post script to records of the ideal loop
(model/loop.tcl), to gaps of 0.09 and 0.11 dB of both signs, to a clock of 819.2 kHz, and to missing and garbled
files. tests/sndr_deck.test runs the deck's control script, less its noise sizing lines, on a square wave of the
tone's period in place of the modulator, whose only in-band harmonic, the third, gives 10 log10 9 = 9.542 dB by hand.
Both SNDR paths read 9.542 dB. The deck is not a bench of signoff/sdm.toml because of its cost and its stops
(sections 4.3, 4.4 and 4.8).

model/spectrum.tcl draws the windowed spectrum of a record as SVG, in dBFS with a full-scale sine at 0 dBFS, and
tests/spectrum.test holds it to a record of the ideal loop at -6 dBFS and to a square wave on bin 8, whose
fundamental reads 20 log10(4/pi) = +2.10 dBFS by hand. The PNG in doc/ is converted from that SVG with ImageMagick.

### 4.6 Noise sources

kT/C and OTA noise enter the loop's transient as two ngspice trrandom sources in series with the inputs, one a
side, Gaussian and held for one clock period. They step in the middle of each rising CLK edge and are held through
the PHI1 that follows, so that Cs1 samples one value whole. trnoise is not used because it draws a new sequence in
every run even under a fixed seed, and the rows must repeat under signoff's seed. tests/noise_seed.test shows this
on the installed ngspice: two runs of tests/cases/noise/seed.sp with `.option seed=17` give different trnoise
samples and the same trrandom samples.

Each run sizes its own sources at its own corner. benches/noise_decks.tcl writes the sizing lines into the control
script of each deck that uses them (benches/sndr.sp and benches/noise.sp), between two marker lines, because
ngspice 45 reads a file named to `source` as a circuit of its own. The lines run .noise on three fixtures of
benches/noise_sizing.spice, set the rms of each source per side with alterparam and reset, after which the
fixtures drop out of the circuit and the loop comes in. The three parts, each per side and referred to the input,
are the following:

- ktc1, the sampling branch in PHI1 (input transmission gate, Cs1 and its top-plate switch),
- ktc2, the same branch with VREFP on its bottom plate, standing for PHI2,
- ota, the first OTA in PHI2 with Cf1, Cs1 and the loads of its bench, at its summing nodes.

Each part is integrated from 10 Hz to 100 times the network's own noise bandwidth, which is the first frequency
above the clock at which the output density has fallen to half its value at the clock. The upper limit thus
follows each network's closed-loop bandwidth at the corner, and a sizing that would stop too early shows in the
share of the integral in its top octave. The run stops with an error when that share reaches 1 %, when a bandwidth
lies past the 10 GHz sweep, or when a part is not positive. sig_n is the root sum of squares of the three parts.
The in-band 1/f part of the OTA is printed as ota_flicker_pct, its share of the white in-band noise. The sources
are white, so they hold the 1/f part's power but spread it over the whole Nyquist band.

The noise bench (benches/noise.sp, a bench of signoff/sdm.toml) drives the PHI1 branch of each side from its
source at a DC input and holds the differential voltage across Cs1 once a period, 2048 periods, 100 ns after CLK
falls. trnoise_error_db is the magnitude of the ratio, in dB, of the held variance to 2 sig_n^2. A variance
estimated from 2048 samples has an rms error of 3.1 % (0.13 dB), so the row's 1 dB is about seven times that. The
following table gives the figures of `signoff sim` of the bench at the seven corners of signoff/sdm.toml, on the
merged extraction of sdm2_ota1 (working tree of this section's commit).

| Corner      | ktc1 (uV) | ktc2 (uV) | ota (uV) | sig_n (uV) | OTA noise bandwidth (MHz) | ota_flicker_pct | trnoise_error_db |
|-------------|-----------|-----------|----------|------------|---------------------------|-----------------|------------------|
| tt          | 64.4      | 64.3      | 92.0     | 129.4      | 53.5                      | 56              | 0.002            |
| ss_hot      | 70.9      | 70.8      | 102.0    | 143.0      | 35.4                      | 69              | 0.005            |
| ff_cold     | 59.7      | 59.7      | 84.3     | 119.4      | 73.2                      | 45              | 0.000            |
| sf_cold     | 56.8      | 56.7      | 82.4     | 115.0      | 71.6                      | 51              | 0.021            |
| fs_hot      | 74.3      | 74.2      | 104.9    | 148.4      | 37.1                      | 61              | 0.003            |
| ss_hot_bcs  | 78.3      | 78.2      | 108.3    | 154.9      | 37.6                      | 59              | 0.005            |
| ff_cold_wcs | 54.1      | 54.1      | 82.2     | 112.3      | 76.6                      | 51              | 0.000            |

The errors are far smaller than the 0.13 dB that one record's sampling gives, because signoff's seed 1 happens to
draw a sample variance close to its expectation. With seeds 7 and 11 the tt deck read 0.041 and 0.077 dB (scratch
runs of the same deck outside CI), which is the expected scatter.

Two points are compared by hand in tests/noise_hand.test, which runs the sizing lines on the schematic OTA at tt
after an operating point that prints the inputs of the hand figures:

- The switches' kT/C. Cs1 of the kit's four units at tt gives kT/Cs1 = 4.148e-9 V^2 (64.4 uV), against 4.153e-9 and
  4.141e-9 V^2 for ktc1 and ktc2, so 2kT/Cs1 per side is 91.1 uV by hand and 91.1 uV from .noise. The test holds
  each to 5 %.
- The first OTA. The first stage's channel noise, 2 kT gamma (1 + gm3/gm1) beta/Cc with gamma = 2/3, beta = 0.757
  and Cc = 1.35 pF, is 4.80e-9 V^2 by hand, and the .noise of the channel noise of M1 to M4 alone is 4.89e-9 V^2
  (held to 0.7 to 1.4). The whole OTA reads 1.71e-8 V^2 from .noise, 3.6 times the first stage, because the second
  stage and the nulling resistor add as much again above the loop's crossover. A hand figure of both stages,
  which takes each device's noise current from the operating point, gives 1.51e-8 V^2 (held to 0.8 to 1.7). The
  comparison of the whole OTA with the first-stage figure, which was the first form of this check, stays in the
  test as a listed miss (tests/misses, noise_hand-2).

At tt the sampled noise per side is thus 129 uV, of which the OTA is half the power. Referred to the differential
input and folded into the band (OSR 128), 2 sig_n^2/128 = 2.6e-10 V^2 against a -6 dBFS tone of 0.125 V^2 gives a
thermal SNR of 86.8 dB, and with the ideal loop's 85 dB of shaped quantisation noise an SNDR near 83 dB is expected.

### 4.7 Records

The following table gives the sndr records of the schematic, each with 8192 samples after 256 periods of
start-up. The runs marked signoff are `signoff sim` of a scratch configuration that adds the sndr bench to
signoff/sdm.toml with `minutes = 300`, at signoff's seed 1. The others are ngspice runs of copies of the deck
that signoff wrote, with only the seed or the largest step changed, and benches/sndr_post.tcl on their folder
(working tree of this section's commit, outside CI). The first ss_hot run at 10 ns ran its transient through, but
its control script still read the period from a plot that the noise sizing had left behind, so it wrote no
record. That bug is mended in the deck, and tests/sndr_deck.test and a square-wave copy of the signoff deck with
its sizing lines read 9.542 dB on the mended script. The first twelve rows are of the comparator before its
preamplifier, and the last two name theirs. With the present comparator the loop's transient also stops, and no
whole record of it has been had.

| Run                    | Corner  | Largest step | Seed | sig_n (uV) | sndr_db | fft_gap_db | Core-minutes | Result                     |
|------------------------|---------|--------------|------|------------|---------|------------|--------------|----------------------------|
| signoff                | tt      | 2 ns         | 1    | 129.85     | 83.962  | 0.000      | 136.1        | sndr, fft_gap, sndr_stretch met |
| copy                   | tt      | 2 ns         | 2    | 129.85     | 81.925  | 0.000      | 136.8        | ran                        |
| copy                   | tt      | 2 ns         | 3    | 129.85     | 82.245  | 0.000      | 136.1        | ran                        |
| copy                   | tt      | 2 ns         | 4    | 129.85     |         |            | 103.9        | stopped at 6316 us         |
| copy                   | tt      | 2 ns         | 5    | 129.85     | 84.682  | 0.000      | 136.2        | ran                        |
| signoff                | tt      | 10 ns        | 1    | 129.85     |         |            | 13.2         | stopped at 1542 us         |
| signoff                | ss_hot  | 2 ns         | 1    | 143.34     | 81.114  | 0.000      | 133.5        | sndr, fft_gap, sndr_stretch met |
| copy                   | ss_hot  | 10 ns        | 1    | 143.34     | 82.288  | 0.000      | 65.1         | ran                        |
| signoff, first form    | ss_hot  | 10 ns        | 1    | 143.34     |         |            | 66.0         | ran, no record (see above) |
| signoff                | ff_cold | 10 ns        | 1    | 100, fixed |         |            | under 1      | stopped at 22.0 us         |
| signoff                | ff_cold | 2 ns         | 1    | 119.81     |         |            | 1.7          | stopped at 87.9 us         |
| copy, trtol 1          | ff_cold | 2 ns         | 1    | 119.81     |         |            | over 130     | running when this was written, not stopped |
| copy, comparator of commit 3e9f328 (PMOS loads), pivrel 0.1 | ff_hot_bcs | 50 ns | 1 | 154.88 | 79.011 | 0.000 | 65.2 | ran (section 4.4.2) |
| copy, comparator of commit 3e9f328 (PMOS loads), pivrel 0.1 | tt | 50 ns | 2 | 129.85 | 82.515 | 0.000 | 69.1 | ran (section 4.4.2) |

The ff_cold run at 10 ns used the deck before its sources were sized, with a fixed 100 uV. The row for ff_cold thus
has three recorded attempts and no record, and it stays unmet in signoff/pending. At tt four seeds give 81.9 to
84.7 dB, a mean of 83.2 dB and a standard deviation of 1.3 dB, so one record's SNDR is known to about ±1.3 dB. The
mean agrees with the hand estimate of section 4.6 (about 83 dB from 86.8 dB of thermal noise and 85 dB of shaped
quantisation noise). At ss_hot the largest step of 10 ns gave 1.2 dB more than 2 ns on the same seed, which is
within that spread. ngspice's fft gives the same SNDR as the Tcl code to the third decimal in every record, so
fft_gap_db reads 0.000. The ss_hot record at 2 ns is the lowest figure, 9.1 dB above the row's 72 dB and
1.1 dB above the 80 dB stretch goal.

The following figure gives the spectrum of the tt record at seed 1, drawn by `tclsh model/spectrum.tcl` from the
record of that signoff run and converted with `convert` (ImageMagick). The noise rises at 40 dB a decade above the
band, as a second-order loop shapes it, and no harmonic of the 1 kHz tone stands above the noise in the band.

![Spectrum of the tt record at seed 1](sdm2_spectrum_tt.png)

### 4.8 CI budget

The following table restates the CI budget of the architecture from measured figures. The first rows are two
clean-clone CI runs of the last commit before this section was written, with an empty HOME: one pinned to 2 cores
(`taskset -c 0,1 bash .ci/run`) and one on all 8 cores, of which one was shared with a scratch ngspice run. signoff
printed each group's time, and the build and `make test` are the rest of the wall time. The sndr and ripple rows are
projected from the cost per cycle of section 4.3 at the 2 ns step, 8448 periods a sndr record and 4352 a ripple
record, and are not in CI today. ff_cold has no record, so its figure is the 10 ns cost of core_loop times 1.28,
the ratio of the sndr deck at 2 ns to core_loop at 10 ns at tt.

| Step                                                         | Runs | Core-minutes      | Wall, 2 cores | Wall, 8 cores |
|--------------------------------------------------------------|------|-------------------|---------------|---------------|
| Layouts, netlists, extractions and `make test`                |      |                   | 2 min 2 s     | 2 min 17 s    |
| signoff drc, lvs, pex, lef and rebuilt                        | 3 cells drawn |          | 25 s          | 12 s          |
| signoff spec: ota, ota1, ota2, comp and noise at 7 corners    | 5 benches |                   | 2 min 11 s    | 39 s          |
| signoff faults                                               | 5 run |                  | 54 s          | 27 s          |
| CI as it runs today                                          |      | 7.8 and 8.1 (user) | 5 min 32 s    | 3 min 35 s    |
| sndr, tt ss_hot ff_cold, schematic, 2 ns (projected)         | 3    | 136 + 134 + 159   | 215 min       | 159 min       |
| ripple, 4352 periods, tt ss_hot ff_cold (projected)          | 3    | 70 + 69 + 82      | 111 min       | 82 min        |
| CI with sndr and ripple (projected)                          |      | about 660         | about 330 min | about 165 min |

On the merged extractions, which signoff will simulate once sdm2_core is drawn, the long rows cost about 12 % more
(section 4.3). On 8 cores the six records run side by side and CI lasts as long as the longest, the sndr record
at ff_cold.

The ripple record is 4096 periods after 256 of start-up. At 1.024 MHz its bins are 250 Hz wide, so the 1 kHz tone
lies on bin 4, clear of the DC bins 0 and 1 and their leakage, the 2.5 kHz ripple lies on bin 10, and the band edge
on bin 16. The Hann window spreads a tone over 3 bins, so bins 3 to 5 and 9 to 11 do not overlap. The shaped noise of
an 83 dB record, spread over the 15 bins of the band at 1.5 bins of noise bandwidth, leaves about -95 dBFS in one
bin, 35 dB under the row's -60 dBFS, which reads a spur at the limit within 0.02 dB. Half the record (2048 periods,
500 Hz bins) would put the tone on bin 2, inside the DC leakage, although its noise margin of 32 dB would suffice,
so 4096 periods is the shortest power-of-two record that serves.

With the sndr and ripple benches in it, CI would take at least the longest single record, about 160 minutes on 8
cores, and about 5.5 hours on 2. CI must end within 60 minutes on 8 cores, which
needs a record under about 45 minutes of one core, 0.32 core-s a cycle, three times less than measured. The levers,
in the order of their measured size, are the largest step (2.05 times from 2 to 10 ns on the same deck at ss_hot,
once the stops of section 4.4 are understood), the transistor comparator (30 %) and the start-up cycles (3 % for 256 of 8448). No reduction was
measured against SNDR here. The simulator options of the deck are `xtrtol=7`, the step, which section 4.7 compares
at ss_hot, and `gmin=1e-10`, which was set while the stops were sought and is kept because it is small. Even at
1e-10 S across each of the few junctions on a summing node, Cf1's charge leaks with a time constant of about 10 ms,
a part in 1e4 a cycle against the part in 1e3 that the first OTA's finite gain already loses. Its
effect on SNDR was not measured.

The following table restates the budget with the present comparator (section 4.9). The CI row is a clean-clone run
of commit c4eeff2, with an empty HOME and held to cores 0 and 1 by taskset. The 8-core run was not made. The sndr and ripple rows are projected from the whole
records of section 4.4.2 at 50 ns (0.463 to 0.491 core-s a cycle), 8448 periods a sndr record and 4352 a ripple
record, and assume that the transient runs through, which it does not yet at ff_cold (section 4.4.2).

| Step                                                         | Runs | Core-minutes      | Wall, 2 cores | Wall, 8 cores |
|--------------------------------------------------------------|------|-------------------|---------------|---------------|
| Layouts, netlists, extractions and `make test` (tests/stops.test about 4.5 core-minutes) |  |            | about 12 min  | not run       |
| signoff drc, lvs, pex, lef and rebuilt                       | 3 cells drawn |          | 36 s          | not run       |
| signoff spec: ota, ota1, ota2, comp, noise and loop at 7 corners | 6 benches | 39 (loop 30) | 22 min 1 s    | not run       |
| signoff faults                                               | 5 run |                   | 152 s         | not run       |
| CI as it runs now                                            |      |                   | 38 min 3 s    | not run       |
| sndr, tt ss_hot ff_cold, 50 ns (projected)                   | 3    | 65 to 69 each     |               | about 70      |
| ripple, 4352 periods, tt ss_hot ff_cold (projected)          | 3    | 34 to 36 each     |               |               |
| CI with sndr and ripple (projected)                          |      | about 310 more    | about 195 min | about 75 min  |

Spec took 12 min 17 s in the clean-clone run of commit 17b8016 and 22 min 1 s in this one. The loop bench at tt took
273 core-s with the comparator of commit 3e9f328 and 278 core-s with the present one (`signoff sim` on one core each,
side by side), so the comparator does not explain the difference, and its cause was not found.

CI with both long benches would thus still pass the 60 minutes on 8 cores, because one sndr record alone takes
about 70 core-minutes, and the 120 minutes on 2 cores.

### 4.9 Comparator kickback

A StrongARM latch draws about 0.15 pC into its input gates when PHI1 rises and gives it back when PHI1 falls. With
the comparator's latch directly on the second OTA's outputs, their common mode fell by about 0.55 V at tt and took 134
to 333 ns to come back, while that OTA's benches verify its summing nodes within VCM +- 0.3 V. sdm2_comp therefore has
a preamplifier in front of the latch (sdm2_comp report, section 1): a PMOS pair of 4/2 (m = 4) with NMOS diode loads
and a 2.5 uA tail biased from the IBIAS diode through a PMOS diode of its own. The loads are of the latch pair's type,
so the pair mirrors them and its tail rises to at most 1.09 V while PHI1 is low, and the loads sink the charge that
this pushes into PP and PN. Over the comp bench PP and PN stay between 81 mV below AVSS and 1.6 V, and the row
comp_rail_excess holds every net of the comparator within 500 mV of the rails. The second OTA sees only the
preamplifier's gates, 0.084 pF. A preamplifier was chosen over holding capacitors, which would have added 0.25 pF or
more to the second OTA's load in phase 2 and whose common mode the kick would move by about 0.35 V by hand (0.15 pC
into 0.25 pF and the latch's 0.18 pF), and over a smaller input pair, which left 0.33 V at a quarter of the area in a
loop run at tt and would have cost offset. The latch pair has m = 4, since the preamplifier divides its offset. The
comparator's rows are met at every corner on the extraction (sdm2_comp report, section 3), with an offset sigma of
2.10 mV.

The following table gives the kick at the three corners of the circuit review, from core_loop.sp with a 1 ns largest
step over 30 periods at a DC input of a quarter of full scale (scratch runs on the schematic), for the comparator
without a preamplifier as of commit 0d4eb08 and for the present one at commit 6239c91. The common-mode steps are those
of X2P and X2N from 3 ns before each PHI1 edge to their extreme within 200 ns (rising) or 8 ns (falling), over the 25
periods after the first 5. The differential step is the largest change of X2P - X2N within 8 ns after PHI1 falls. The
recovery is the last time in the phase at which the common mode lies more than 5 mV from its value before the edge,
which at tt also holds the slow settling of the OTA's common mode that follows phase 2.

| Corner                    | Comparator         | CM step, PHI1 rising (mV) | CM step, PHI1 falling (mV) | Differential step (mV) | Summing node from VCM in phase 1 (mV) | Recovery (ns) |
|---------------------------|--------------------|---------------------------|----------------------------|------------------------|----------------------------------------|---------------|
| tt, 27 C, 3.3 V           | no preamplifier    | -523 to -558              | +551 to +583               | 17 to 102              | 611                                    | 209 to 333    |
| tt, 27 C, 3.3 V           | present            | +5.2 to +5.6              | +6.4 to +9.7               | 0.8 to 6.4             | 9.6                                    | 189 to 256    |
| ss, 125 C, 3.0 V          | no preamplifier    | -430 to -450              | +485 to +495               | 15 to 82               | 497                                    | 175 to 273    |
| ss, 125 C, 3.0 V, wcs     | present            | +3.9 to +4.3              | +8.0 to +9.1               | 0.9 to 3.6             | 8.2                                    | none          |
| ss, -40 C, 3.0 V, wcs     | no preamplifier    | -414 to -439              | +449 to +461               | 19 to 91               | 492                                    | 134 to 312    |
| ss, -40 C, 3.0 V, wcs     | present            | +3.5 to +4.0              | +5.4 to +8.6               | 0.8 to 5.2             | 7.8                                    | none          |

With the present comparator the kick at PHI1 rising is a fall of 2.9 to 4.1 mV that is gone within about 2 ns, and
the extreme within 200 ns is the rise of the OTA's own common mode after phase 2, 114 to 192 ns after the edge. The
tt recovery follows that rise, which lies near the 5 mV line, and at the ss corners the common mode never leaves 5 mV
("none"). The summing-node figure holds the movement of the core's VCM node, 16 to 19 mV peak to peak. PP and PN stay
between 0.35 and 1.87 V at all three corners in these runs. The analysis is build/scratch/kick/kick.py (not
committed), and one figure of each kind was checked by hand from the samples.

The row ota2_sum_excursion of signoff/sdm.toml holds the second OTA's summing nodes within 300 mV of VCM in the loop
at every corner. Its bench (benches/loop.sp, run by benches/loop_run.tcl in signoff's command form, because
sdm2_core is not drawn) runs the core with the XSPICE logic for 100 periods at a DC input of 0.7 of full scale,
where the ideal loop's second integrator swings furthest within its stable range, on the extractions of both OTAs
and the comparator and the schematic of the core. It steps at 2 ns, because at 10 ns the run at ff_cold_wcs
stopped (section 4.4.2). benches/loop_post.tcl reads the 80 periods after the first 20 and prints s2_excursion_mv,
which it holds to within 10 uV of ngspice's own vecmax of the same vectors, x2_kick_mv (the largest common-mode fall
within 50 ns after PHI1 rises) and dout_mean. tests/loop_post.test holds it to tables with known excursions and
kicks. The following table gives the figures of `signoff run signoff/sdm.toml -j 5 --only drc,lvs,pex,spec,faults -v`
at commit 6239c91.

| Figure           | tt     | ss_hot | ff_cold | sf_cold | fs_hot | ss_hot_bcs | ff_cold_wcs |
|------------------|--------|--------|---------|---------|--------|------------|-------------|
| s2_excursion_mv  | 168.89 | 175.47 | 170.35  | 173.88  | 166.23 | 163.29     | 177.16      |
| x2_kick_mv       | 6.246  | 6.28   | 6.679   | 6.056   | 6.747  | 6.071      | 6.774       |
| dout_mean        | 0.6962 | 0.6962 | 0.6962  | 0.6962  | 0.6962 | 0.6962     | 0.6962      |

The largest excursion, 177 mV, comes from the charge that phase 2 brings onto the summing nodes, not from the
comparator. It lies inside the +-0.3 V that the second OTA's benches verify, so those benches were not widened.

## 5. Sub-cells drawn

The following table lists the sub-cells that are drawn, with their reports.

| Cell      | Contents                                                                | Report           |
|-----------|-------------------------------------------------------------------------|------------------|
| sdm2_ota1 | First integrator's OTA, 75 uA                                           | sdm2_ota1 report |
| sdm2_ota2 | Second integrator's OTA, same topology at about half the current, 40 uA | sdm2_ota2 report |
| sdm2_comp | Clocked comparator, preamplifier, StrongARM latch and NOR SR latch, about 6.2 uA at tt | sdm2_comp report |

Both OTAs come from one layout script (layout/sdm2_ota.tcl) driven by a size table in layout/sdm2_ota1.tcl and
layout/sdm2_ota2.tcl. The comparator is drawn by layout/sdm2_comp.tcl, which uses the same helpers. Every drawn cell
is judged by signoff on the project's own extraction (extract/extract.tcl), in which parallel fingers are merged into
m and shorted dummies are dropped. The second integrator's load, as the benches model it, is Cs2 = 0.5 pF,
Cf2 = 1 pF, 0.1 pF at each summing node, and at each output 0.3 pF in phase 1 and 0.2 pF in phase 2 for the wiring
and the comparator's input. That input was 0.18 pF while the earlier comparator evaluated and 0.06 pF in reset, and
is 0.084 pF in both states behind the preamplifier (sdm2_comp report, section 3), so the benches' loads still cover it.
