# Cases of the transient DSB noise bench

Inputs written for tests/test_dsbnoise.py. The records and the .noise points
are made by the tests themselves.

| File                  | What it holds                                                          |
|-----------------------|------------------------------------------------------------------------|
| flat.spice            | hk_downconverter in the form of the finger-merged view: an rppd, an NMOS switch on LOP, a PMOS switch on LON, a cap_cmim, a CS device, wires and a capacitor |
| hierarchical.spice    | hk_downconverter in the form of the schematic netlist, devices in subcircuits |
| bench.spice           | a bench deck with the DUT, the port and load resistors and its own copy of the cell |
| unknown_element.spice | flat.spice with a diode element                                        |
| unknown_cell.spice    | flat.spice with a cap_rfcmim, which the bench does not know            |
| no_switch.spice       | flat.spice with no gate on LOP or LON                                  |
| garbled.raw           | a binary raw header that lists two of its four variables, and three bytes of data |
| ascii.raw             | a text table in place of a raw file                                    |
