# sdm2 design note

## 1. Design

sdm2 is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator sampling at
1.024 MHz with a 4 kHz band (OSR 128). It is a Boser-Wooley loop with integrator gains 0.25 and 0.5 and bottom-plate
sampling. The first integrator has Cs1 = 1 pF and Cf1 = 4 pF on each side. The second integrator has Cs2 = 0.5 pF
and Cf2 = 1 pF on each side, and samples the first integrator's output in phase 1. The common-mode voltage VCM is
made inside sdm2 from AVDD by an rppd divider decoupled by cap_cmim. Of the sub-cells, the two OTAs sdm2_ota1 and
sdm2_ota2 are drawn so far (section 3).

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
phase margin and saturation margins at both ends of that range (section 3).

An hv NMOS diode of W/L = 2/4 um carrying 5 uA sat at 1.01 V (ff_cold) to 1.11 V (ss_hot) in a five-corner plain
ngspice probe with the kit's corner models, run while this note was written. The bias block that holds this diode is
not drawn yet.

## 3. Sub-cells drawn

The following table lists the sub-cells that are drawn, with their reports.

| Cell      | Contents                                                                | Report           |
|-----------|-------------------------------------------------------------------------|------------------|
| sdm2_ota1 | First integrator's OTA, 75 uA                                           | sdm2_ota1 report |
| sdm2_ota2 | Second integrator's OTA, same topology at about half the current, 40 uA | sdm2_ota2 report |

Both OTAs come from one layout script (layout/sdm2_ota.tcl) driven by a size table in layout/sdm2_ota1.tcl and
layout/sdm2_ota2.tcl, and both are judged by signoff on the project's own extraction (extract/extract.tcl), in which
parallel fingers are merged into m and shorted dummies are dropped. The second integrator's load, as the benches
model it, is Cs2 = 0.5 pF, Cf2 = 1 pF, 0.1 pF at each summing node, and 0.1 pF of wiring and 0.1 pF of comparator
input at each output. The comparator is not designed yet, so its input capacitance is an estimate.
