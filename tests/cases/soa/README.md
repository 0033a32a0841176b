# Cases of the safe-operating scan

Inputs written for tests/test_soa.py. The waveforms are made by the tests
themselves, in the binary raw layout that ngspice writes.

| File                  | What it holds                                                          |
|-----------------------|------------------------------------------------------------------------|
| library.lib           | sg13_lv_nmos (two model cards) and sg13_lv_pmos in the form of the kit's model library, and a clamp subcircuit with other ports |
| parameters.lib        | the model cards, a lower VGS_MAX on the NMOS rf card, a stated 1.4 V and VDB_MAX of 1.7 V for the PMOS |
| no_vsb_max.lib        | parameters.lib without VSB_MAX on the PMOS card                        |
| no_header.lib         | parameters.lib without the stated maximum drain-source voltage of the NMOS group |
| flat.spice            | hk_downconverter in the form of the finger-merged view: flat nodes, m = N, wires, rppd and cap_cmim |
| hierarchical.spice    | hk_downconverter in the form of the schematic netlist, devices in subcircuits and a source on node 0 |
| bench.spice           | a bench deck with the DUT, the balun and its own copy of the cell      |
| frontend.spice        | hk_frontend in the form of the schematic netlist: two core devices, an LO input device, an rhigh and two boosters with their own X nodes |
| frontend_bench.spice  | a bench deck of hk_frontend with VDD and VDDLO from their own ramps    |
| empty_cell.spice      | hk_frontend with an empty hk_lo_path, as xschem writes it when the schematic is missing |
| bench_control.spice   | bench.spice with a .control block                                      |
| garbled_device.spice  | flat.spice with a PMOS line of three nodes                             |
| unknown_cell.spice    | flat.spice with a cap_rfcmim, which the scan does not know             |
| unknown_element.spice | flat.spice with a diode element                                        |
