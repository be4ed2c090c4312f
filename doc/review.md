# Review table

## 1. Findings of the design review

The following table gives, for each finding of the design review of the architecture, the test or run that covers
it and its state. A finding is covered only by a test or run that exists and passes in CI. An open finding names the
part that it waits for.

| Finding | Subject | Test or run | State |
|---|---|---|---|
| 1 | CI over budget and over signoff's time-out | A benchmark of one extracted sndr record and of the whole CI run on 2 and 8 cores | Open. It waits for the extracted sdm2_core and the sndr bench. The CI wall time of the present run is given in the sdm2_ota1 report, section 5 |
| 2 | Sampled kT/C noise sized from .noise | The noise bench at every corner, and one point against 2kT/Cs per side by hand | Open. It waits for the switches, Cs1 and the noise bench |
| 3 | No DC operating point with a switched-capacitor CMFB | The ota bench prints the output common mode (vocm1_v, cm1_err_mv) at all five corners on the extracted sdm2_ota1, held by the project row ota1_cm. The fault ota1_cmfb_open moves the sense gates of both CMFB pairs to VCM and must fail ota1_cm | Covered by the ota bench and the fault ota1_cmfb_open in `signoff run signoff/sdm.toml` |
| 4 | model_gap reads parameters that do not exist during the run | A missing, garbled and out-of-range parameter file each stop the model | Open. It waits for the behavioural model and the sndr bench |
| 5 | The simple-mirror fault could not fail pushing | The patched relosc on the schematic pushing bench at all corners | Open. It waits for relosc. Case 1 of the second plan review keeps the cancelling threshold, so this fault is expected to be listed as a miss |
| 6 | The tail fault may fail no row | The patched OTA through the ota bench at schematic level before layout, and the fault on the extracted cell | Partly covered. The fault ota1_tail_eighth fails the row ota1_cm in CI. The slew and unity-gain rows wait for the behavioural model, which sets their limits |
| 7 | Start-up states that no bench enters | The power-up bench at every corner, and a case with the start-up device removed | Open. It waits for relosc. The bench rules were widened by case 2 of the second plan review |
| 8 | The primitives configuration could not pass | `signoff run signoff/tiles.toml` in CI | Open. signoff/tiles.toml is not written yet. The four generators that exist passed DRC, LVS and extraction at two sizes each in a scratch configuration of kind cells, run during this work and not committed |
