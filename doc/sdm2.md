# sdm2 design note

## 1. Design

sdm2 is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator sampling at
1.024 MHz with a 4 kHz band (OSR 128). It is a Boser-Wooley loop with integrator gains 0.25 and 0.5 and bottom-plate
sampling. The first integrator has Cs1 = 1 pF and Cf1 = 4 pF on each side. The second integrator has Cs2 = 0.5 pF
and Cf2 = 1 pF on each side, and samples the first integrator's output in phase 1. The common-mode voltage VCM is
made inside sdm2 from AVDD by an rppd divider decoupled by cap_cmim. Of the sub-cells, the two OTAs sdm2_ota1 and
sdm2_ota2 and the comparator sdm2_comp are drawn so far (section 4).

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
phase margin and saturation margins at both ends of that range (section 4).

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
  quantiser is suppressed in the band by the loop, and it moves the second integrator's output by the same amount.
  The ideal loop (model/quantiser_offset.tcl, gains 0.25 and 0.5, feedback coefficient 0.5, one 8192-cycle record at
  -6 dBFS) gives the SNDR and the second integrator's largest output below, in units of full scale. Up to 0.02 of
  full scale the SNDR stays within 0.6 dB of the offset-free record, which is less than the 1 to 2 dB that one
  record varies with its bit pattern. From 0.05 on it is 2.6 to 3.7 dB lower. The limit is therefore 0.02 of full
  scale, or 20 mV with VREFP - VREFN = 1 V.
- Memory (comp_memory, 1). An input 1 mV past the trip point must decide correctly right after a full-scale input of
  the other sign. Full scale at the comparator is taken as 2 V differential, which is more than the second
  integrator's largest output of about 0.9 of a 1 V full scale in the table below.
- Current (comp_iavdd, at most 10 uA at 1.024 MHz). The architecture allocates 25 uA to the comparator and the logic
  together. The logic drives six phase lines, each estimated at 0.4 pF of switch gates and wiring, which at 3.6 V and
  1.024 MHz take 8.8 uA, plus its own gates. The comparator is given 10 uA of the 25 uA and the logic the other 15 uA.

The following table gives the ideal loop's tolerance to a quantiser offset (model/quantiser_offset.tcl).

| Offset (of full scale) | SNDR at -6 dBFS (dB) | Largest second-integrator output, -6 dBFS | Same, -2 dBFS |
|------------------------|----------------------|-------------------------------------------|---------------|
| 0                      | 86.7                 | 0.525                                     | 0.702         |
| 0.01                   | 86.5                 | 0.490                                     | 0.701         |
| 0.02                   | 86.1                 | 0.546                                     | 0.813         |
| 0.05                   | 84.1                 | 0.496                                     | 0.757         |
| 0.10                   | 83.6                 | 0.586                                     | 0.812         |
| 0.20                   | 83.0                 | 0.724                                     | 0.897         |

## 4. Sub-cells drawn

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
