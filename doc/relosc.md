# relosc design note

## 1. Design

relosc is the relaxation oscillator that clocks sdm2. It runs at 2.048 MHz and divides by two to give CLK at
1.024 MHz with a 50 % duty cycle. A cascoded current reference, whose current is set by one rppd resistor, charges a
cap_cmim ramp. A comparator, an SR latch and a divide-by-two flip-flop close the loop, and IBOUT hands a copy of the
reference current to sdm2. relosc is not drawn yet. This note holds the rules that its design must keep.

## 2. Ports

The following table lists the ports of relosc.

| Port   | Direction | Description                                                              |
|--------|-----------|--------------------------------------------------------------------------|
| AVDD   | supply    | 3.0 to 3.6 V                                                             |
| AVSS   | ground    | Substrate and ground                                                     |
| CLK    | output    | 1.024 MHz, 50 % duty cycle                                               |
| IBOUT  | output    | Sources 5 uA nominal from a PMOS mirror output into sdm2's IBIAS, with an output voltage from 0.8 V to 1.3 V |

IBOUT sources current, because sdm2's IBIAS input sinks it into an NMOS diode (see the sdm2 design note, section 2).
A PMOS diode at either end would leave both blocks unbiased when they are joined.

## 3. Frequency over corners

The threshold of the ramp comparator is made by the reference current in a second rppd matched to the one that sets
that current, so that the ramp time I·R·C/I depends on the capacitor and the resistor ratio and not on the current.
With a fixed threshold the frequency follows the current, which a constant-gm reference makes rise by about 1.5 from
27 to 125 C, and the half period of CLK would fall from 488 ns to about 320 ns while the OTAs are slowest. The
cancelling threshold is therefore kept even though it makes the pushing row less sensitive to a broken cascode. The
fault osc_simple_mirror is then run on the schematic pushing bench, and if the design does not fail it, it is listed
as a miss with that run. The design is not weakened to catch it.

The project row osc_freq bounds the oscillator frequency to 2.048 MHz ± 10 % at every corner. The sndr bench clocks
the modulator at the CLK frequency that the osc bench measures at the same corner, not at a fixed 1.024 MHz.

## 4. Start-up

A start-up circuit takes the reference out of its zero-current state. A fast supply ramp can start the reference
through stray coupling alone, so the power-up bench also starts at every corner from the reference forced into its
zero-current state with AVDD static, and then releases it. Start-up counts only when CLK then shows 16 consecutive
periods within 10 % of the corner's steady period. A single edge does not count, because the divide-by-two flip-flop
can power up high.
