# Cases of the layout cost study

The logs are those that the schematic run of `make study-layout-cost LAYOUT_COST_CELL=hk_cs_pair` left at the slow_lowres corner. The tests copy them into a signoff sim output folder for each side and each corner, and set single figures to the values that a test needs. The deck cases are a small hierarchy written for the tests of the deck writer.

The files are listed below.

| File               | Contents                                                                                      |
|--------------------|-----------------------------------------------------------------------------------------------|
| `noise_run.log`    | ngspice log of the noise bench, with `gain_db` and `nf_db`                                     |
| `match_run.log`    | ngspice log of the match bench, with `s11_db`                                                  |
| `twotone_run.log`  | ngspice log of the two-tone bench, which holds no figure of the table                          |
| `twotone_post.log` | output of the two-tone post script, with `iip3_dbm`                                            |
| `garbled_post.log` | `twotone_post.log` with the `iip3_dbm` line run into the next one, as two interleaved writers leave it |
| `bench.spice`      | deck whose top instance holds `leaf_cell` two levels down, beside a cell that does not          |
| `leaf_cell.spice`  | `leaf_cell` as an extracted netlist, flat, with one wire resistor and one wire capacitor        |
| `split_cell.spice` | `leaf_cell` with wire resistors inside D and G, one between them, and wire capacitors from each to VSS and between them, for the split options |
