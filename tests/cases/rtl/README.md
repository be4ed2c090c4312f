# tests/cases/rtl

Inputs of tests/rtl.test and tests/phases.test, written for these tests.

| File               | Used by      | Holds                                                                |
|--------------------|--------------|----------------------------------------------------------------------|
| hang_tb.v          | rtl.test     | A testbench that never finishes                                      |
| silent_tb.v        | rtl.test     | A testbench that finishes without a PASS or FAIL line                |
| phases_ok.txt      | phases.test  | Output of benches/phases.sp with the built model, as ngspice wrote it |
| phases_nomodel.txt | phases.test  | Output of a copy of benches/phases.sp in a folder without the model   |
| tno_missing.v      | phases.test  | A top module without a TNO default                                   |
| tno_garbled.v      | phases.test  | A top module whose TNO default is not a number                       |

The two .txt files were written by `ngspice -b phases.sp` with the kit's .spiceinit and PDK=ihp-sg13g2, and
their first line says where the deck ran. phases.test edits the good output in memory for its other cases.
