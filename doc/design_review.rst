=============
Review table
=============

1. Cases
========

The following table holds every failing case that a review of the design has found: the findings of the review of
the architecture (A1 to A14), the cases of the second review of the plan (P1 to P5), the faults that simulation of
the first OTA showed (R1 to R7), the weaknesses found while those were mended (R8 to R10), and those found while
the comparator and the logic models were built (C1 to C13), and those found when the loop was first closed on
its schematic (L1 to L9). Severity is high where
the block misses a row or stops working, medium where a check can pass a faulty design or a figure is wrong, and low
where only a report is wrong. A case is covered only by a test or run that exists and passes. A case whose part is
not built yet names the part that it waits for, and its rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A1
     - CI over budget and over the 30-minute limit of one signoff run: 12 long transients at about 16
       core-minutes each
     - high
     - One sndr record a corner at -6 dBFS, a 4096-cycle ripple record, an AC PSRR row in place of ripple
       mismatch, `minutes` on every long bench, the extracted core's cost per cycle measured before layout. The
       cost is measured: 0.97 core-s a cycle on the schematic and 1.09 on the merged extractions at tt with the
       2 ns step that the stops need (row L7), about 136 and 153 core-minutes a record, against the 0.07 that
       the fix asked for. The sndr and ripple benches are therefore not in CI, and their rows stay in
       signoff/pending with that reason
     - The cost table and the CI budget table of the sdm2 design note, sections 4.3 and 4.8. Not covered: the
       fix's cost per cycle is not reached, and no signoff run holds an sndr record
   * - A2
     - Sampled kT/C noise sized from .noise over the band misses the folded thermal term, and densities fixed at
       27 C miss by more than 1 dB at the temperature corners
     - high
     - Seeded trrandom sources held for one sampling period, sized in each run at its own corner from .noise
       integrated past 1/(2 pi Ron Cs)
     - The noise bench in signoff/sdm.toml at its seven corners (row noise_check, at most 0.021 dB against
       1 dB), and tests/noise_hand.test, whose 2kT/Cs1 per side reads 91.1 uV by hand and from .noise at tt
       (sdm2 design note, section 4.6)
   * - A3
     - A switched-capacitor CMFB has no DC path, so .op fails or rails the outputs
     - high
     - Continuous-time CMFB (a differential difference pair) in both OTAs, bench nodes without a DC path tied
       through 1 TOhm
     - Rows ota1_cm and ota2_cm (output common mode) at every corner on the extracted cells, and the fault
       ota1_cmfb_open, which must fail ota1_cm
   * - A4
     - model_gap reads a parameter file that does not exist during the run
     - medium
     - The sndr deck measures the OTA parameters on extracted fixtures in the same run and corner
     - Waits for the behavioural model and the sndr bench
   * - A5
     - The simple-mirror fault cannot fail the pushing row
     - medium
     - The patched relosc is run on the schematic pushing bench, and listed as a miss if it passes
     - Waits for relosc
   * - A6
     - The tail fault may fail no row
     - medium
     - The fault ota1_tail_eighth targets ota1_cm. The slew and unity-gain rows take their limits from the
       behavioural model
     - ota1_tail_eighth in CI. The slew and unity-gain rows wait for the behavioural model
   * - A7
     - A self-biased reference has a zero-current state that no bench enters
     - high
     - A start-up circuit and a power-up bench from 0 V and from the forced zero-current state
     - Waits for relosc
   * - A8
     - An analog configuration whose rows are all stretch rows cannot pass
     - medium
     - signoff/tiles.toml of kind cells with library.row = false
     - Waits for signoff/tiles.toml and the generators caparray and route
   * - A9
     - The oscillator frequency follows the absolute rppd and cap_cmim values (-19 % at ss_hot, +25 % at
       ff_cold)
     - medium
     - osc_freq is bounded by what the modulator tolerates, shown by OTA settling at the fastest clock
     - Waits for relosc and the osc bench
   * - A10
     - SNDR bins fixed at 1.024 MHz overstate the margin by 3.4 dB when the clock is slow
     - medium
     - Tone bin and band edge computed from the bench's clock, in model/sndr.tcl, and the noise sources' hold
       time and their sizing read the clock from the deck's CLK source
     - tests/sndr.test at 819.2 kHz (tone on bin 10 and band edge on bin 40, by hand from 1 kHz and 4 kHz at
       100 Hz a bin) and at 1.2288 MHz, and tests/sndr_post.test on a record clocked at 819.2 kHz
   * - A11
     - Start-up judged by CLK alone passes a starved reference
     - medium
     - Start-up counts once IBOUT is within 10 % and 16 CLK periods hold
     - Waits for relosc and the power-up bench
   * - A12
     - The model gap cannot see a wrong settling model
     - medium
     - One-point comparison of the model's one-phase error with a transient of the extracted first OTA
     - Waits for the behavioural model
   * - A13
     - CI over 60 minutes on 2 cores: the OTA faults re-ran the whole ota bench at every corner
     - high
     - Bench ota holds the locked figures of both OTAs, and ota1 and ota2 hold each OTA's project rows, so a
       fault re-runs only its own OTA's bench. One instance a rig, 10 points a decade, a shorter step, and the
       project's own extraction with merged fingers. At tt the three decks take 14.8 core-s on the own extraction,
       against 144.2 for the former deck on one OTA
     - Clean-clone CI on 2 cores: 1 min 57 s when the OTAs landed (sdm2_ota1 report, section 6), and 5 min
       32 s with the noise bench (3 min 35 s on 8 cores), with the time of each signoff group in the sdm2 design
       note, section 4.8. The sndr and ripple benches are not in CI (row A1)
   * - A14
     - osc_simple_mirror cannot fail pushing, and the noise check is circular for the OTA
     - medium
     - The fault is listed as a miss with its calculation, a row holds IBOUT's line regulation, and hand points
       stand beside the noise bench. Each .noise integral runs to 100 times its network's own noise bandwidth,
       and a run whose integral still grows by 1 % in its top octave stops
     - The noise half: tests/noise_hand.test (kT/Cs1 within 5 %, the first OTA's first stage within 0.7 to 1.4
       and the whole OTA within 0.8 to 1.7 of hand figures from gm, Cc and the feedback factor, with the
       comparison of the whole OTA to the first-stage figure a listed miss), and noise_bench-22, in which an
       integral to 4 times the bandwidth stops the run. The oscillator half waits for relosc
   * - P1
     - relosc's frequency follows its reference current with a fixed threshold
     - high
     - The threshold is made by the reference current in a matched rppd (relosc design note, section 3)
     - Waits for relosc and the osc bench
   * - P2
     - The power-up bench can pass a dead start-up circuit
     - high
     - A second start from the forced zero-current state with AVDD static, and 16 good periods
     - Waits for relosc and the power-up bench
   * - P3
     - IBIAS had no direction or value
     - medium
     - Port tables of the sdm2 and relosc design notes: IBOUT sources 5 uA, IBIAS sinks it, 0.8 to 1.3 V
     - Waits for the supply bench, which joins the blocks
   * - P4
     - The first OTA was probed only in its integration phase
     - medium
     - Both phases are probed with the capacitors of each, and pmK_deg is the smaller margin
     - Bench ota at every corner
   * - P5
     - The summing nodes settle at VCM + Vref,cm - Vin,cm, which the CMFB cannot correct
     - medium
     - Input common mode within VCM +- 0.2 V and reference common mode within VCM +- 0.1 V (sdm2 design note)
     - Gain at VCM - 0.3 V, VCM and VCM + 0.3 V (bench ota), rows ota1_pm_cm_edges and ota2_pm_cm_edges (loop
       probes at both ends)
   * - R1
     - The cascode bias is a fixed I R drop, so at ss with bcs passives, 125 C and 3.0 V the mirror's bottom
       devices sat 2 to 6 mV inside the linear region
     - high
     - The cascodes run at a fifth of the bottom devices' current density (units of 20/0.4 against 10/1), so
       their gate-source voltage is lower by a drop that rises with temperature as vdsat does, and the wider
       bottom units lower vdsat. The bias string is four rppd 0.5/24
     - Rows ota1_sat and ota2_sat (least vds - vdsat of the six bottom devices, at least 50 mV) at the seven
       corners on the extracted cells: least 83 mV at ss_hot_bcs. The crossings run once outside CI: least 106 mV
       (sdm2_ota1 report, section 4)
   * - R2
     - The tail cascode MT2 left saturation with the summing nodes at VCM + 0.3 V at ss, -40 C, 3.0 V
     - high
     - The input pair's bulk moves to its tail, and the pair becomes 10/0.5, which lowers its gate-source
       voltage by about 0.16 V there
     - Rows ota1_tail_sat and ota2_tail_sat, and the loop probes at the ends of the summing-node range (rows
       ota1_pm_cm_edges and ota2_pm_cm_edges). At ss, -40 C, 3.0 V, run once outside CI, the tail margin is
       78 mV
   * - R3
     - Slow transistors with fast passives cost about 10 degrees of phase margin, and no locked corner has them
     - high
     - Corners ss_hot_bcs and ff_cold_wcs in signoff/sdm.toml. The other crossings are run once outside CI
     - Every row at seven corners in CI (worst pm1_deg 71.8 and pm2_deg 70.0 degrees at ss_hot_bcs), and the
       crossings table of each OTA report
   * - R4
     - sr1 was the slope of the differential output, whose two edges are mirror images
     - low
     - The slope of each output over the differential output's 20-80 % window on each edge and the output
       common-mode excursion are printed. An output's own 20-80 % window proved ill-conditioned on the falling side
     - Slew cases in tests/ota_post.test, and one point against a hand calculation (sdm2_ota1 report, section 3)
   * - R5
     - The mirror stacked its drain buses as bias, tail, outp, outn, cmfbp, cmfbn, so OUTP-TAIL was 24.1 fF
       against OUTN-TAIL 2.4 fF, and the second Miller capacitor was not a mirror image
     - medium
     - tiles::mirror -shields 1 puts a source bus between neighbouring drain buses, the branch order is
       palindromic, CCN is placed as the mirror image of CCP, and the P and N routes are mirror images
     - checks/symmetry.tcl (every coupling of at least 1 fF within 20 % of its mirror image) with its tests, run
       on both extracted OTAs in make test
   * - R6
     - Under mismatch the ota bench was ten separate OTAs, so the Middlebrook probe combined a voltage injection
       on one copy with a current injection on another
     - medium
     - One gain-rig and one integrator-rig instance of each OTA a deck, with the configurations set by alter
       between runs
     - tests/ota_decks.test (every rig instantiated once in each deck, committed decks equal to the generator's)
   * - R7
     - tiles::row drew contacts that broke Cnt.c at a finger of 0.295 um, and the generators accepted fingers
       under the hv models' 0.30 um
     - medium
     - The dogbone is drawn whenever a finger is under 0.30 um, and every MOS generator refuses a finger or length
       outside the model range
     - Range tests just past each end in tests/tiles_args.test, and dogbone rows clean in Magic's DRC in
       tests/tiles_draw.test
   * - R8
     - The summing nodes were tied through 1 TOhm, so the pA that ngspice's gmin leaks at each device instance
       moved them by up to 16 mV, and the phase margin differed by up to 1.24 degrees between the own and
       signoff's extraction of the same layout (ff_cold_wcs)
     - medium
     - Summing-node ties of 1 GOhm, whose corner lies at 30 to 150 Hz
     - Both extractions through the three benches at seven corners: gains agree to 0.0001 dB and margins within
       0.0002 degrees (sdm2_ota1 report, section 6)
   * - R9
     - Each rppd body extracts as a node that holds only capacitance, so the operating point was singular and two
       of seven runs of each OTA bench gave no value
     - high
     - ngspice's rshunt = 1e15 ohm in signoff/sdm.toml
     - Every row of both OTAs gives a value at all seven corners in CI
   * - R10
     - The CMFB margin is read from the closed-loop response to VCM, not from a loop break, because the CMFB senses
       the output pins inside the cell
     - low
     - None. A copy of the cell with a break at the CMFB diode read 0.3 to 0.8 degrees lower on the schematic of the
       former sizing, against a row limit of 45 degrees and figures of 64.5 degrees and more
     - The comparison recorded with the former sizing. It was not repeated on the present cells
   * - C1
     - The NAND SR latch of the first comparator schematic loaded ON and OP with a gate capacitance that depended
       on the stored state, which gave a systematic offset of 19 mV towards the last decision at tt
     - high
     - Two inverters drive the set and reset inputs of a NOR SR latch, so ON and OP see the same load in every
       state
     - comp bench on the extracted cell: offset 0.052 mV at tt without mismatch, and the comp_memory row at
       every corner (sdm2_comp report, section 3)
   * - C2
     - With the input pair 4/1 (m = 2) and the cross-coupled devices 2/1, the offset sigma was 6.0 mV on the
       schematic and the mean plus three sigma reached 19.0 mV against the 20 mV row
     - high
     - Input pair 4/1 with m = 8, cross-coupled devices 4/1 with m = 2, clocked tail 4/0.45 with m = 4
     - Row comp_offset, 20 mismatch samples at tt on the extracted cell in CI
   * - C3
     - Under the trapezoidal rule one of 20 mismatch samples stopped with "Timestep too small" at the latch's
       reset edge, and with gear alone one sample stopped on the first full-scale cycle, so the offset row had
       no value
     - medium
     - The comp deck runs with method = gear and reltol = 1e-4
     - Every run of the comp bench gives a value in CI (7 corners and 20 samples)
   * - C4
     - The comparator's input is 0.18 pF while it evaluates (0.06 pF in reset) on its extraction, against the
       0.1 pF that the second OTA's bench assumed, so that bench read its phase-1 margin too high
     - medium
     - The second OTA's bench loads each output with 0.3 pF in phase 1 and 0.2 pF in phase 2. Its least phase
       margin fell from 70.0 to 67.8 degrees at ss_hot_bcs
     - ota and ota2 benches at seven corners in CI, and at the four crossings once outside CI (sdm2_ota2
       report, section 3)
   * - C5
     - At a full-scale input the latch's kickback moves the lower input by about 280 mV through the 5 kOhm that
       stands for the second OTA's output, so the second integrator's output is disturbed while the
       comparator evaluates
     - low
     - The comparator has a preamplifier (row L8). The bench's source model read 269 mV of kick for the earlier
       comparator against 0.52 to 0.56 V in the loop, so it showed about half of it. It reads 3.0 to 3.3 mV for the
       preamplified comparator (comp_kick_mv), and the loop bench 6.1 to 6.8 mV (x2_kick_mv)
     - comp_memory row, comp_kick_mv printed at every corner, and the loop bench (row L8)
   * - C6
     - A post script that refused a repeated decision gave no value for the fault comp_reset_removed, so the
       fault could not show as caught by the memory row
     - medium
     - A cycle that follows a wrong decision gives no decision time and the run goes on. A wrong or late
       decision counts as memory 0 and as a decision time of the whole phase
     - tests/comp_post.test (cases 5, 6 and 27), and the fault comp_reset_removed in CI
   * - C7
     - The decision time is simulated at 1 mV only, and the trip point is searched from reset, so neither sees
       inputs below 1 mV or a dependence on the previous decision
     - low
     - None. The comp_tdec limit keeps half of the time left for inputs below 1 mV, and the memory row applies
       1 mV right after full scale of the other sign
     - comp_tdec and comp_memory rows at every corner
   * - C8
     - Verilator keeps only the first value of a rise-and-fall delay, and it handles a repeated delayed
       assignment differently from Icarus, so the d_cosim model of the first clock generator lost the TNO and TE
       delays or held a phase high
     - high
     - The delay cell rtl/sdm2_falldelay.v starts one waiter for each change of its input and uses neither
       construct
     - tests/phases.test: the d_cosim edges equal Icarus within 5 ps over 20 periods at five duty cycles, and
       the analog gaps of benches/phases.sp within 1 ns of TNO
   * - C9
     - The verilator_shim.cpp of ngspice 45 frees its Verilator context when the model is set up and writes into
       it at every step (valgrind shows the invalid writes). Debian's Verilator 5.032 also orders the outputs
       differently, which swaps the phases at the d_cosim pins
     - high
     - make cosim builds from a corrected copy of the shim in build/, checks that the build used it, and stops
       when the outputs are not in the order that the decks use
     - tests/phases.test (the build and the measured gaps). The installed ngspice itself is not changed
   * - C10
     - checks/symmetry.tcl passed an intermediate drawing of the comparator (worst pair 13 %) whose trip point
       without mismatch was 0.79 mV, because 0.1 fF on XP or INP moves it by up to 0.76 mV, and the mismatch row
       alone does not hold a systematic offset
     - medium
     - The project row comp_offset_sys holds the trip point without mismatch within 1 mV at every corner
     - Row comp_offset_sys in CI (0.052 to 0.064 mV on the extraction)
   * - C11
     - The G pin that tiles::device returns covers only the end of the gate bus, where no via fits beside a
       metal2 drain column, so layout/sdm2_comp.tcl places its gate taps from the generator's inner geometry
     - low
     - None yet. A tap point returned by tiles::device would remove the dependence
     - LVS of sdm2_comp in CI would fail on a moved tap
   * - C12
     - layout/sdm2_comp.tcl uses the helpers of layout/sdm2_ota.tcl (routes, vias, labels, the size check), so
       a change there can break the comparator's build
     - low
     - None. Both cells are built, checked and extracted in every CI run
     - make layout and the drawn checks of all three cells in CI, tests/comp_table.test and tests/ota_table.test
   * - C13
     - PP and PN rose 1.0 to 1.6 V above AVDD at every reset, because the latch pair carried them up and PMOS
       diode loads cannot sink
     - high
     - NMOS diode loads with a PMOS pair
     - Row comp_rail_excess, seven corners in CI
   * - L1
     - In the loop the d_cosim model of the logic is stepped at trial time points that ngspice later rejects
       ("XSPICE time is behind vtime"), and the transient stopped with "Timestep too small" at 0.43 us at
       ff_cold
     - high
     - The logic is also written as XSPICE digital gates (benches/sdm2_logic_xspice.spice), which the event
       simulator steps back itself, and the loop benches use that version
     - tests/xspice_logic.test (every edge within 5 ps of Icarus, faults with TNO or TE halved), and the loop at
       ff_cold over 50 periods (sdm2 design note, section 4.3)
   * - L2
     - With the adc_bridge's default delay of 1 ns on CLK, RSTN and D, the loop with the XSPICE logic stopped with
       "Timestep too small" at the first phase edge after reset at ff_cold
     - medium
     - The bridge delay is 100 ps in benches/core_loop.sp. The cause of the sensitivity was not found
     - The 50- and 100-period runs at tt, ss_hot and ff_cold (sdm2 design note, section 4.3). tests/core_loop.test
       runs tt only
   * - L3
     - The loop's transient costs 0.68 to 0.87 core-s a cycle at a largest step of 10 ns (220 steps a cycle), four
       to five times the architecture's probe, so one 8192-cycle record takes about 107 core-minutes at tt, more
       than a signoff run may take. With a largest step of 50 or 100 ns it stopped with "Timestep too small"
     - high
     - None found. With the preamplified comparator the loop costs 0.672 core-s a cycle at 10 ns and 0.529 at 50 ns at
       tt on the schematic, 0.414 with KLU, and 0.355 to 0.379 with pulse phases in place of the XSPICE logic, which
       would change the architecture's logic models. The whole record at ff_hot_bcs took 0.463 at 50 ns. No form
       reached 0.3 and every form at 50 ns still stops (row L7), so the sndr, fft_gap and sndr_stretch rows stay in
       signoff/pending. The merged extractions were not measured with the new comparator
     - The cost tables in the sdm2 design note, sections 4.3 and 4.3.1
   * - L4
     - tests/core_loop.test checks the loop only at tt with a DC input, over 50 periods, against a bound of 0.16
       of full scale, so it catches a dead or inverted loop but not a loss of a few dB
     - low
     - None. The sndr bench is the check of the loop's performance once its cost allows
     - tests/core_loop.test
   * - L5
     - With the fault ota1_tail_eighth on the schematic the loop still tracks a DC input at ss_hot (0.022 off at -0.8
       of full scale), so no DC check catches it
     - medium
     - None yet. In CI the fault is caught by ota1_cm on the OTA's own bench. In the loop the sndr deck's noise
       sizing stops the run at ss_hot, because the faulty OTA's noise integral does not converge, so the deck
       gives no SNDR figure of the faulty loop
     - The runs at ss_hot outside CI (sdm2 design note, section 4.2), and the fault ota1_tail_eighth in CI
   * - L6
     - When PHI1 rises the comparator's input pair kicks back onto the second OTA's outputs: their common mode drops
       by 0.41 to 0.56 V, and when PHI1 falls it rises as much, with differential steps of up to 102 mV
     - high
     - sdm2_comp has a preamplifier in front of the latch (sdm2 design note, section 4.9). At tt, ss at 125 C and
       ss at -40 C the common mode now falls by 2.9 to 4.1 mV when PHI1 rises and steps by 5.4 to 9.7 mV when it
       falls, and the differential steps are 6.4 mV at most. The earlier preamplifier, with PMOS loads, did not
       remove the stops (row L7), and the present one was not run for them
     - The kick table of the sdm2 design note, section 4.9 (scratch runs at three corners), comp_kick_mv of the comp
       bench at seven corners, and row ota2_sum_excursion (row L8)
   * - L7
     - The loop's transient stops with "Timestep too small", most often at ff_cold. A Newton iteration that does
       not converge diverges to node voltages of 1e5 to 1e10 V, the PSP model takes the square root of a negative
       number there, and ngspice starts every retry from that NaN, because it does not put the last accepted
       solution back after a failed step. The sparse solve makes no NaN or inf
     - high
     - None found that a bench can use: the cure lies in ngspice (restore the last solution before a retry, which
       a test copy showed to run through) or in the model's limiting. Three attempts are recorded, all with the
       comparator of commit 3e9f328 (PMOS loads): its preamplifier, pivrel 0.1 at 50 ns (two whole records of
       seven, tt at seed 2 at 82.515 dB and ff_hot_bcs at 79.011 dB) and pivrel 0.1 at 10 ns (ff_cold stopped at
       26.4 us). With the present comparator the loop's transient also stops, and no whole record of it has been
       had. The sndr deck keeps its 2 ns step, and the sndr, fft_gap and sndr_stretch rows stay in signoff/pending
     - tests/stops.test with three decks that stop (listed misses stops-1 to stops-3), the mechanism and the table
       of stops per 1000 periods in the sdm2 design note, sections 4.4.1 and 4.4.2
   * - L8
     - The second OTA's summing nodes left the VCM +- 0.3 V that its benches verify every period (0.45 to 0.55 V
       below VCM), and no check of the loop held them there
     - high
     - The preamplified comparator, and the project row ota2_sum_excursion (at most 300 mV) on a loop bench at every
       corner. It reads 163 to 177 mV on the extractions of the OTAs and the comparator
     - Row ota2_sum_excursion at seven corners in CI (benches/loop.sp), and tests/loop_post.test
   * - L9
     - The sdm2 design note gave the kickback's recovery as about 40 ns. The common mode takes 134 to 333 ns to come
       within 5 mV with the earlier comparator, out of a 478 ns phase
     - low
     - The design note states the measured recovery (sections 4.4 and 4.9)
     - The kick table of the sdm2 design note, section 4.9
