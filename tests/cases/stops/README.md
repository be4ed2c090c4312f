# Stops of the loop transient

Each folder holds one deck that stopped with "Timestep too small", for tests/stops.test. The decks are the sndr
bench as `signoff sim` wrote it for a scratch configuration that added benches/sndr.sp to signoff/sdm.toml,
with the schematic cells of that time in cells.spice. After the noise sizing lines, the transient of each was
replaced by the lines below, the kit's path by @PDK_ROOT@ and the folder's path by @CASE@. spiceinit is the
start-up file that signoff wrote for those runs, without its source path.

| Folder         | Cells                                  | Corner            | Transient                                            | Stop        |
|----------------|----------------------------------------|-------------------|------------------------------------------------------|-------------|
| tt_cold        | commit 0d4eb08 (comparator without preamplifier) | tt at -40 C, 3.3 V | `stop when time > 250u`, `tran 10n 8.6496m 250u 10n` | 136.246 us |
| ff_cold        | commit 0d4eb08                          | ff_cold           | `stop when time > 110u`, `tran 10n 8.6496m 250u 10n` | 127.947 us |
| ff_cold_preamp | commit 3e9f328 (preamplifier with PMOS diode loads) | ff_cold | `option pivrel=0.1`, `stop when time > 250u`, `tran 50n 8.6496m 250u 50n` | 247.155 us |

The noise sources of each deck are sized by its own .noise lines, as in the bench. A change of the transient's end
time, of the record's start or of the stop condition moved each stop, so they are kept as found.
