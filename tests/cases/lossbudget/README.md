# Cases of the loss budget

The cases are written for the tests of `hokvane.bench.lossbudget`. The view holds every net that a line of the budget names. The tests copy them into a run folder of each bench, as signoff sim leaves it, and run the budget with a stand-in for ngspice that writes the logs.

The files are listed below.

| File                 | Contents                                                                                      |
|----------------------|-----------------------------------------------------------------------------------------------|
| `cells.spice`        | a small view of hk_downconverter with one finger array of each kind, shorted dummies on VSS and VDD, an off dummy on IFP, wire resistors, a 1e15 ohm tie of a floating piece to ground and wire capacitors, followed by a balun cell |
| `run.sp`             | run deck beside `cells.spice`, never simulated by the tests                                    |
| `conversion_run.log` | ngspice log of the conversion bench, with `gain_db` and the three stage gains, at the figures of the view at slow_lowres and 1.2 GHz |
| `noise_run.log`      | ngspice log of the noise bench, with `nf_db`, `gain_db` and `gmp_dc_v`, at the figures of the view at slow_lowres |
| `noise_error.log`    | `noise_run.log` with an ngspice error line ahead of its figures                                |
