=====================================
Cases from the second plan review
=====================================

1. Scope
========

The cases below were found by reading the plan and the specification. Each one that held is kept here with the
run or rule that answers it. A case whose part is not built yet is answered by a rule in that part's design note
and by a row of signoff/pending.

2. Cases
========

2.1 relosc frequency follows its reference current
--------------------------------------------------

With a comparator threshold that does not scale with the ramp current, the oscillator frequency is proportional to
that current. A reference whose current goes as 1/mobility rises by about 1.5 from 27 C to 125 C, so CLK would run
near 1.5 MHz at the hot corners, where the OTAs are slowest. No locked row bounds the frequency, and the sndr bench
clocks the modulator at a fixed 1.024 MHz, so nothing would catch it. Choosing the fixed threshold so that the
osc_simple_mirror fault gets caught makes the design weaker for a fault's sake, which the project does not do.

The case holds. relosc is not built yet. Its design note now makes the threshold from the reference current in a
matched rppd, bounds the frequency by the project row osc_freq at every corner, and has the sndr bench clock at each
corner's measured CLK. The row osc_freq is on the pending list until relosc and its osc bench exist.

2.2 The power-up bench can pass a dead start-up circuit
-------------------------------------------------------

A 10 us ramp injects 0.33 uA per pF of stray coupling, which can start the reference without a working start-up
circuit, and the first CLK edge can come from the divide-by-two flip-flop powering up high. The case holds. relosc
is not built yet. Its design note now requires, at every corner, a second start from the forced zero-current state
with AVDD static, and 16 consecutive CLK periods within 10 % of the steady period in place of one edge. The
power-up rows are on the pending list.

2.3 IBIAS has no direction or value
-----------------------------------

The case holds for the plan, which said only that IBOUT copies the reference current. The port tables of the sdm2
and relosc design notes now state it: relosc's IBOUT sources 5 uA nominal from a PMOS mirror output, sdm2's IBIAS
sinks it into an NMOS diode to AVSS, and the pin sits between 0.8 V and 1.3 V. Inside sdm2 the bias block turns it
into a current that each OTA's IBIAS pin sources from its own PMOS diode. The supply bench, which joins the blocks,
is not built yet. Its rows for the OTA tail currents and for DOUT's mean following a DC input are on the pending
list.

2.4 Phase margin in both phases of the first integrator
-------------------------------------------------------

The plan probed the first OTA only in its integration phase. In the sampling phase Cs1 is off the summing node, so
the feedback factor rises, and the second integrator's Cs2 loads the output. The case holds in that either phase can
set the margin, and the ota bench now probes both. Each configuration carries the capacitors that are connected in
it (Cs1 + Cp on the summing node in phase 2, Cp alone in phase 1, Cs2 at the output in phase 1 only), and pm1_deg is
the smaller of the two margins, with pm1_ph1_deg and pm1_ph2_deg printed beside it. With Cs2 = 0.5 pF the output
load is 1.12 pF a side in phase 2 against 0.89 pF in phase 1, so for this design phase 2 gives the smaller margin at
every corner (section 3 of the sdm2_ota1 report). The case's figure of about 50 degrees in phase 1 assumed
Cs2 = 1 pF and does not apply to the design as built.

2.5 Common mode of the summing nodes
------------------------------------

The first integrator's summing nodes settle at VCM + Vref,cm − Vin,cm, which the CMFB can't correct. The case holds.
The sdm2 design note now limits the input common mode to VCM ± 0.2 V and the reference common mode to VCM ± 0.1 V,
so the summing nodes stay within VCM ± 0.3 V. The ota bench measures the open-loop gain with the input common mode at
VCM − 0.3 V, VCM and VCM + 0.3 V at every corner and reports the least as gain1_db. The loop probes and the slew
transient still run at VCM only, so settling at the two ends of the range is not measured yet. The project row ota1_pm_cm_edges asks for the
phase margin there and is on the pending list until the bench probes at both ends. At VCM + 0.3 V and
AVDD = 3.0 V the tail cascode of the input pair leaves saturation on the schematic, while the tail current and the
printed figures do not move.
