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
not catch that fault. Whether the sndr row does waits for the sndr bench.

### 4.3 Cost per cycle

The following table gives the cost of the loop's transient on one core, from benches/core_loop.sp with a tone of
-6 dBFS and the XSPICE logic, as the difference between 100 and 50 periods divided by 50 (runs in /tmp, not in CI,
on the working tree of the commit that added this section). `set xtrtol=7` and the largest step of 10 ns are set.

| Netlist                                      | Corner  | Core-s per cycle | Steps per cycle |
|----------------------------------------------|---------|------------------|-----------------|
| schematic                                    | tt      | 0.757            | 220             |
| schematic                                    | ss_hot  | 0.683            | 214             |
| schematic                                    | ff_cold | 0.866            | 230             |
| merged extractions of both OTAs and sdm2_comp | tt     | 0.732            | 218             |

With a largest step of 50 or 100 ns the transient stopped with "Timestep too small" between 0.5 and 19 us, at IBIAS or
at the first integrator's bottom plate, with ideal phase sources as well as with the d_cosim logic, and with ideal
capacitors in place of cap_cmim. The run of the merged extractions used the adc_bridge's default delay of 1 ns. A record of 8192 periods after 256 of start-up therefore costs about 107
core-minutes at tt and 122 at ff_cold. That is four to five times the figure of the whole-loop probe in the
architecture (0.148 to 0.175 core-s per cycle at about 95 steps a cycle), and more than one signoff run may take, so
the sndr bench is not built into signoff yet and its rows stay in signoff/pending. The steps a cycle are the lever:
at 10 ns the limit alone sets 98 of the 220. The transistor comparator costs about 30 % (0.49 against 0.72 core-s per
cycle with a behavioural comparator and ideal phases, 50 periods each).

A bisection of the circuit at a largest step of 20 and 50 ns (scratch decks, tt, 50 periods) found the cause of the
stops. Each one comes 48 to 53 ns after a rising CLK edge, while the comparator is latched, on the first step past
about 10 ns after the second integrator's outputs cross, and Newton fails even at a step of 1e-19 s, so it is not a
step-size error. When PHI1 rises the latch's input pair kicks back onto the second OTA's outputs: their common mode
drops by 0.55 V within 1 ns and takes about 40 ns to recover, and the differential moves by 40 to 60 mV during the
decision. The loop ran through at 20 or 50 ns with the comparator behind ideal unity buffers, with a behavioural
comparator, or with a behavioural second OTA. It still stopped with the SR latch as XSPICE gates, with a behavioural
first OTA, or with ideal resistors for the second OTA's rppd. The same stop also occurred once at 10 ns with abstol
and vntol loosened (85.5 us into a 100-period run at tt). The kickback is a weakness of the comparator as drawn, not
only of the simulation, and a preamplifier or another input isolation is what the next comparator revision needs
(review row L6). It is not the whole story of the stops, though. A scratch copy with a resistor-tailed preamplifier
in front of the latch ran 100 periods through at a largest step of 50 ns, but the same copy stopped at 27 us at
10 ns, and the sndr deck at tt stopped at 184 us at 10 ns with the comparator as drawn. The cause of the stops is
not settled.

Of the cost of a step, 85 to 87 % is device evaluation, at 4.1 Newton iterations a step and 13 % rejected steps.
The flattened loop holds 124 PSP transistors, 60 cap_cmim units and 28 rppd, and about 1190 unknowns, of which 868
are internal nodes of the PSP devices (gate resistance and bulk network of the hv model card). By block, the OTAs
take about 45 % of the device evaluation, the comparator 26 % and the switches, gating and bias 29 %. About 128 of the
220 steps a period fall in the 30 ns after each CLK edge, so a larger step alone, once it runs, saves at most about
30 %.

### 4.4 sndr deck

benches/sndr.sp runs the core with the XSPICE logic at -6 dBFS with the tone on bin 8 of the bench's clock, drops
256 periods and keeps 8192 samples of DOUT, one a period, half a period after each rising CLK edge. The period is read
from the CLK source. The control script also windows the same record with the periodic Hann window and runs
ngspice's fft on it with its own window off. benches/sndr_post.tcl takes the clock from the record's sample spacing
and prints sndr_db from model/sndr.tcl, the SNDR of ngspice's spectrum under the same bin rules, and fft_gap_db, their
difference. tests/sndr_post.test holds the post script to records of the ideal loop (model/loop.tcl), to gaps of
0.09 and 0.11 dB of both signs, to a clock of 819.2 kHz, and to missing and garbled files. tests/sndr_deck.test runs
the deck's control script on a square wave of the tone's period in place of the modulator, whose only in-band
harmonic, the third, gives 10 log10 9 = 9.542 dB by hand; both SNDR paths read 9.542 dB. The transient steps at
10 ns, because with the analysis step at one period the tt run stopped at 17 us. The deck has no noise
sources yet, and it is not a bench of signoff/sdm.toml because of its cost (section 4.3).

### 4.5 Noise sources

kT/C and OTA noise will enter the loop's transient as ngspice trrandom sources, Gaussian and held for one sampling
period, because trnoise draws a new sequence in every run even under a fixed seed, and the rows must repeat under
signoff's seed. tests/noise_seed.test shows this on the installed ngspice: two runs of tests/cases/noise/seed.sp
with `.option seed=17` give different trnoise samples and the same trrandom samples. The sources, their sizing from
.noise and the noise bench are not built yet.

## 5. Sub-cells drawn

The following table lists the sub-cells that are drawn, with their reports.

| Cell      | Contents                                                                | Report           |
|-----------|-------------------------------------------------------------------------|------------------|
| sdm2_ota1 | First integrator's OTA, 75 uA                                           | sdm2_ota1 report |
| sdm2_ota2 | Second integrator's OTA, same topology at about half the current, 40 uA | sdm2_ota2 report |
| sdm2_comp | Clocked comparator, StrongARM latch and NOR SR latch, no static current | sdm2_comp report |

Both OTAs come from one layout script (layout/sdm2_ota.tcl) driven by a size table in layout/sdm2_ota1.tcl and
layout/sdm2_ota2.tcl. The comparator is drawn by layout/sdm2_comp.tcl, which uses the same helpers. Every drawn cell
is judged by signoff on the project's own extraction (extract/extract.tcl), in which parallel fingers are merged into
m and shorted dummies are dropped. The second integrator's load, as the benches model it, is Cs2 = 0.5 pF,
Cf2 = 1 pF, 0.1 pF at each summing node, and at each output 0.1 pF of wiring and the comparator's input, which is
0.18 pF while it evaluates in phase 1 and 0.06 pF in reset (sdm2_comp report, section 3).
