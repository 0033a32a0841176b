# Cases of the LO path bench

Inputs written for tests/test_lopath.py. The records and the setup file are
made by the tests themselves.

| File                  | What it holds                                                          |
|-----------------------|------------------------------------------------------------------------|
| run.sp                | a run deck in the form signoff writes, with the DUT, the switch quad and the sources, including cells.spice |
| cells.spice           | hk_lo_path with two boosters xbp and xbn, each with an NMOS, a PMOS on its node x, a cap_cmim and a resistor, and hk_switch_quad with its PMOS bulk on VDD |
| unsaved_node.spice    | cells.spice with a PMOS whose source is on an inner node that no record holds |
| unknown_element.spice | cells.spice with a diode element                                       |
| ideal.spice           | an ngspice deck of ideal sources whose phases cross 0.4 V with gaps of 15 and 25 ps, and 3 mA from VDDLO |
| garbled.raw           | a binary raw header with a variable line that lacks its type, and three bytes of data |
