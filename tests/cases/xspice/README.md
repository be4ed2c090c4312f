# tests/cases/xspice

Inputs of tests/xspice_logic.test, written for that test.

| File                | Holds                                                                    |
|---------------------|--------------------------------------------------------------------------|
| unknown_model.spice | A sdm2_logic_xspice whose early-phase model has a misspelt type (d_andd) |
| tno_missing.spice   | A sdm2_logic_xspice whose params line has no TNO                         |
| te_garbled.spice    | A sdm2_logic_xspice whose TE default is not a time (5q)                  |

The copies with half of TNO or TE are made by the test in build/tests/xspice_logic from
benches/sdm2_logic_xspice.spice, so they follow any change of the subcircuit.
