# Hokvane downconverter core

The core is an inductorless downconverter for 0.3 to 1.2 GHz on IHP SG13G2 at 0.9 V. A pseudo-differential common-gate common-source transconductor cancels the noise and the third-order distortion of its input device and drives a double-balanced ring mixer of NMOS-PMOS switches, with a 20 MHz IF and low-side LO. It follows the CG-CS mixer of "Design of a Low-Voltage and Low-Distortion Mixer Through Volterra-Series Analysis" (Section II). Every cell is drawn by a Python generator on klayout.db and has an xschem schematic drawn apart from it, so LVS compares two independent descriptions.

## 1. Commands

The commands are run from the repository's root.

| Command                 | What it does                                                                 |
|-------------------------|------------------------------------------------------------------------------|
| `make`                  | builds every view (GDS, LVS netlists) and runs `signoff run signoff/downconverter.toml` and `signoff run signoff/frontend.toml` |
| `make test`             | runs the pytest tests, the guard-ring check on every built GDS, the short CACE run (`make cace-check`) and the whole signoff runs of the core and then of hk_frontend |
| `make signoff`          | the whole signoff run of the core (signoff/downconverter.toml)               |
| `make signoff-frontend` | the whole signoff run of the core with its LO path, hk_frontend (signoff/frontend.toml) |

The last line that each `signoff` run prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and the list printed by CI says what is still open. `.ci/run` installs what the project uses, builds every view from source, runs `make test`, prints `signoff/pending` and the verdicts of both configurations, and fails when either run fails or prints no verdict.

## 2. Tools

The project needs the tools below. The EDA tools and the kit are taken from the machine, and the Python packages are installed into `.venv` by `.ci/run`.

| Tool                 | Use                                                               |
|----------------------|-------------------------------------------------------------------|
| signoff              | the project's sign-off (DRC, LVS, extraction, rows, faults)        |
| IHP SG13G2 kit       | under `$PDK_ROOT`, with its SG13_dev PCells and ngspice models    |
| KLayout (klayout.db) | layout generators and the guard-ring check, from PyPI              |
| xschem               | schematics and LVS netlists                                       |
| Magic and Netgen     | extraction and LVS, called by signoff                             |
| ngspice 45           | simulation                                                        |
| Python 3.11, pytest  | tests                                                             |
| python3 with NumPy   | post-processing of the two-tone bench and the dsbnoise bench, which signoff runs |
| CACE 2.13.0          | characterisation of the core (cace/hk_downconverter.yaml), from PyPI as `cace==2.13.0`, the version that the registry serves |
| PyYAML, matplotlib   | the CACE datasheet and its plots, and the plot of the Volterra study |

The testbenches run through `signoff sim` and `signoff run`, which supply the corners, the models and the cells. The same testbenches run under CACE for the characterisation of the datasheet (section 7). The test extra of pyproject.toml holds CACE, so `.ci/run` installs it into `.venv` with the rest. No package that the project asked for was refused.

## 3. Layout

The repository is laid out as below.

| Path        | Contents                                                           |
|-------------|--------------------------------------------------------------------|
| cace/       | CACE datasheet of the core, its testbench templates and the post script of the two-tone runs |
| hokvane/    | layout generators, the layout picture and the net capacitance and pair couplings of an extraction (hokvane.layout), the one reader of SPICE netlists of the tools (hokvane.netlist), the finger-merged view of the core's extraction (hokvane.reduce), the row table of the datasheet (hokvane.datasheet), the guard-ring check, the cell list (hokvane.celllist), the post-processing of the two-tone bench, the safe-operating scan, the transient DSB noise figure, the headroom table of the operating point, the decks and deltas of the layout cost and the loss budget of the core's view (hokvane.bench), the Volterra model of the transconductor (hokvane.volterra), and the templates, corner files, report and agreement check of the CACE characterisation (hokvane.cace) |
| xschem/     | schematics, symbols and the netlisting rule                        |
| benches/    | testbenches and study decks                                        |
| signoff/    | sign-off configurations of the core and of hk_frontend, the locked limits and the pending list |
| doc/        | design review table and reports                                    |
| tests/      | pytest tests, own cases, fixtures and planted faults               |

## 4. Cells

Every primitive of the core is built. Transistors are drawn on a 2 um unit finger, inside a closed tap ring that is their VSS or VDD port. Resistors are straight rppd segments with a dummy at each row end inside a ptap ring, and capacitors are arrays of one 500 fF cap_cmim unit. The cells and their areas (bounding boxes, rounded) are listed below. The areas are those that `signoff run signoff/downconverter.toml --only drc,lvs,pex` printed on 2026-12-24, on the sizes of the sizing study (doc/sizing_study.rst) with the coupling caps of the half's layout document (doc/layout_gm_half.rst, section 4). The lists of cells are the `[library]` tables of signoff/downconverter.toml and signoff/frontend.toml. The Makefile reads their union through `python3 -m hokvane.celllist` for the netlists (every cell with a schematic in xschem/) and the GDS (every cell without `layout = ""`), and a test holds the layout generators to the same list. A listed cell whose schematic has not landed yet is left out of the netlists with a warning, and signoff fails every item that needs it.

| Cell             | Contents                                                                      | Ports                          | Area      |
|------------------|-------------------------------------------------------------------------------|--------------------------------|-----------|
| hk_cg_device     | M1, 120 fingers in 5 rows, 10 off dummies on the source diffusion             | D G S VSS                      | 219 um2   |
| hk_cs_pair       | M2:M3 = 196:28 fingers in 7 rows, common-centroid, shorted dummies            | D G2 G3 VSS                    | 451 um2   |
| hk_pmos_source   | MP, 144 fingers of L = 0.5 um in 6 rows, ntap ring on VDD, shorted dummies    | D G VDD                        | 435 um2   |
| hk_switch_quad   | four transmission gates, NMOS 10 and PMOS 20 fingers each, shared diffusion, tracks XP, IF, XN in every row | XP XN IFP IFN LOP LON VDD VSS  | 338 um2   |
| hk_cmim_array_2p | 2 x 2 units, 2.0 pF                                                           | PLUS MINUS                     | 1460 um2  |
| hk_cmim_array_4p | 4 x 2 units, 4.0 pF                                                           | PLUS MINUS                     | 2897 um2  |
| hk_cmim_row_2p   | 4 x 1 units, 2.0 pF                                                           | PLUS MINUS                     | 1471 um2  |
| hk_rppd_300      | two 2 um segments in parallel, 300 ohm (ZL)                                   | PLUS MINUS VSS                 | 142 um2   |
| hk_rppd_350      | two 2 um segments in parallel, 350 ohm (R1)                                   | PLUS MINUS VSS                 | 150 um2   |
| hk_rppd_20k      | four 5 kohm units in series (Rb)                                              | PLUS MINUS VSS                 | 221 um2   |
| hk_rppd_10k      | two 5 kohm units in series (Rm)                                               | PLUS MINUS VSS                 | 160 um2   |
| hk_rppd_divider  | five 5 kohm units over one, VCM = VDD/6                                       | VDD VCM VSS                    | 290 um2   |
| hk_bias          | CG replica (6 fingers), CS replica (8), mirror (2), MP replica (4, L = 0.5 um), divider, three 2 pF bypasses | VBCG VBCS VBP VCM VDD VSS | 4841 um2 |
| hk_gm_half       | M1, R1, Cc1 (4 pF) and Cc2 (2 pF), Rb1 and Rb2, the CS pair, ZL and MP, placed as instances, caps over the devices (doc/layout_gm_half.rst) | RF VBCG VBCS VBP GM VDD VSS | 5932 um2 |
| hk_downconverter | two hk_gm_half (one mirrored), two Cm over the two Rm, the switch quad between them and hk_bias, placed as instances (doc/layout_downconverter.rst) | RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS | 28240 um2 |

Rows of transistors share their gate bars, and every net leaves its array on a Metal3 column with its label. Where a row end is a signal net (the source of hk_cg_device and the IF nodes of hk_switch_quad), the end dummies are off devices in the schematic. Each row of the switch quad shares one IF node as its diffusion and holds the two switches of that node. The PMOS of each transmission gate takes the LO phase opposite to its NMOS, so LOP drives the NMOS of S1 and S2 and the PMOS of S3 and S4.

The mirror in hk_bias is a quarter of the CS replica, so it sinks IBCS/4 (27.5 uA at the present 110 uA) from the MP replica. The bypasses hold VBCG and VCM to VSS and VBP to VDD, and lie over the devices and the Metal4 buses. VCM is a port, so a testbench can hold the mixer common mode near VDD - 0.15 V, where only the PMOS switches conduct. The row pmos_ring_conversion runs the ring there and requires conversion with the IF phase of the NMOS ring, which fails when a PMOS gate sits on the wrong LO phase.

The guard-ring check (`python -m hokvane.guardring`) fails when a MOS gate or an rppd body is not enclosed by a closed, contacted and Metal1-strapped tap ring of the right type within 10 um. The studies below compare the extracted passives with hand calculations from the kit's models. Their figures are in doc/cmim_capacitance.rst and doc/rppd_resistors.rst.

| Command                       | What it does                                                              |
|-------------------------------|---------------------------------------------------------------------------|
| `make study-cmim-capacitance` | capacitance of the extracted arrays against Ca and Cp of cap_cmim          |
| `make study-rppd`             | resistance of the extracted resistors at typical, current density at slow and fast |
| `make study-switch-ron`       | on-resistance of one switch at the slow corner (design review, section 3)  |
| `make study-soa-warnings`     | ngspice's own SOA warnings of the kit's lv MOS models on one NMOS and one PMOS (doc/soa_scan.rst, section 7) |

## 5. Core and testbenches

The half transconductor hk_gm_half (M1, R1, the two Cc, the two Rb, the CS pair, ZL and MP) and the core hk_downconverter (two halves, Cm, Rm, the switch quad and hk_bias) are drawn in xschem from the symbols of the cells above. Both are laid out and pass drc, lvs and pex in the whole signoff run, and every row runs on the extracted core. Magic's netlist of the core takes about 4 minutes for one conversion transient and 14 for one two-tone transient, so the rows run on its finger-merged view, which `make reduced` writes with `python3 -m hokvane.reduce` and signoff takes as the core's `extracted` netlist. Each finger array of the view is one device with m = fingers, the wire between its fingers becomes one resistor of the same resistance, and every other wire and every capacitor is kept. Against Magic's netlist it reads the rows within 0.04 dB (the noise figure 0.010 to 0.014 dB low) at 16 to 18 times the speed (doc/layout_downconverter.rst, section 5). `-D core_extracted=` runs the rows on Magic's netlist instead. What the layout of the half costs is in doc/layout_gm_half.rst, and the datasheet of the core is doc/downconverter.rst. MP is the cell hk_pmos_source, 36 times its replica in hk_bias, and the core has the port VCM besides those of the plan. R1 is 350 ohm and M2:M3 is 7:1, so kappa is 7 (doc/sizing_study.rst). Cc1 of M2 is 4 pF and Cc2 of M3 is 2 pF, and IBCS is 110 uA (doc/layout_downconverter.rst, section 8).

The testbenches are xschem schematics in benches/, netlisted by `make benches`. The benches of hk_frontend are those of the core with one LO2 source at 2 flo and its own VDDLO, and signoff/frontend.toml runs them under the names of the core's benches. Their conventions are in benches/README.md and their figures in the documents below. The soa bench is a command of signoff (`python3 -m hokvane.bench.soa`) that writes its own transients around its testbench and scans every MOS terminal pair against the kit's ratings. The dsbnoise bench is a command too (`python3 -m hokvane.bench.dsbnoise`), which sizes noise sources against .noise on the netlist that signoff gives it and reads the DSB noise figure at the IF from two transients.

| Bench               | Rows                                                             | Document                    |
|---------------------|------------------------------------------------------------------|-----------------------------|
| conversion          | conversion_gain, rf_feedthrough; prints lo_leakage_dbm           | doc/benches_conversion.rst  |
| supply              | supply_current                                                   | doc/benches_conversion.rst  |
| pmosring            | pmos_ring_conversion                                             | doc/benches_conversion.rst  |
| noise               | noise_figure, noise_figure_mismatch                              | doc/benches_noise_match.rst |
| match               | s11                                                              | doc/benches_noise_match.rst |
| twotone             | iip3, iip3_mismatch, iip3_mismatch_slow                          | doc/benches_twotone.rst     |
| soa                 | soa_margin                                                       | doc/soa_scan.rst            |
| dsbnoise            | dsb_noise_figure (stretch)                                       | doc/dsb_noise.rst           |
| conversion_frontend | conversion_gain, rf_feedthrough and lo_rf_leakage of hk_frontend | doc/benches_conversion.rst  |
| supply_frontend     | supply_current of hk_frontend, VDD and VDDLO together            | doc/benches_conversion.rst  |
| soa_frontend        | soa_margin of hk_frontend, VDDLO ramped with VDD                 | doc/soa_scan.rst            |

The sizing for noise margin, the crossings of the supply and temperature ranges and the bias headroom are in doc/sizing_study.rst. The studies below run outside CI, in a configuration of their own (build/studies/crossings.toml) that adds the five crossings of architecture section 4 to the locked corners, so no locked file changes.

| Command                      | What it does                                                                 |
|------------------------------|------------------------------------------------------------------------------|
| `make study-crossings`       | every bench of the core once at each crossing, on the schematic              |
| `make study-operating-point` | the operating point at the four corners and the crossings, and the table of VDS - VDSAT of every biased device (python3 -m hokvane.bench.headroom), which exits 1 where the least is under 50 mV |
| `make study-noise-share`     | the share of each device in the output noise at 0.6 GHz, at the same corners |
| `make study-layout-cost`     | the noise, match and twotone benches with the extracted hk_gm_half (rc) in both halves, next to the schematic, at typical, slow and slow_lowres |
| `make study-layout-gain`     | after study-layout-cost: the conversion bench at 1.2 GHz and the PMOS ring, schematic and extracted half, at slow_lowres |
| `make study-layout-split`    | after study-layout-cost: the noise bench at slow_lowres with one part of the half's parasitics taken away at a time |
| `make study-netcap`          | the extracted wiring capacitance and junctions of the RF and GM nets of the half |
| `make study-lo-leakage`      | the conversion bench on the schematic with a known tone injected at flo in series with the port, against its hand value (doc/benches_conversion.rst, section 4) |
| `make layout-plot`           | the pictures of hk_gm_half and hk_downconverter in doc/img, written from their GDS |
| `make study-core-views`      | each bench once at the corner where its row is least, on Magic's netlist of the core and on its finger-merged view |
| `make study-dsb-sizing`      | the sizing of the dsbnoise bench with the LO static, one device source alone and the port source alone against .noise (doc/dsb_noise.rst) |
| `make study-dsb-noise-long`  | the dsbnoise bench with a 20 us record, its long form |
| `make study-loss-budget`     | the conversion bench at 1.2 GHz and the noise bench at slow_lowres on the view and the schematic, then the view with one part of its layout taken away at a time by `python3 -m hokvane.bench.lossbudget` (layout document of the core, section 7) |
| `make study-crossings-extracted` | every bench of the core once at each crossing, on the extracted core |
| `make study-fresh-draw`      | 20 mismatch samples with seed 23 on the extracted core, the two-tone bench at slow and the noise bench at slow_lowres |
| `make datasheet-rows`        | after `make signoff`: the schematic at the four corners and in mismatch, and the row table of doc/downconverter.rst |

The cells, rows and faults that are not built yet are listed in `signoff/pending`.

## 6. Volterra model

The Volterra model of one transconductor half (hokvane.volterra) predicts IIP3 and the CS gate bias of best IIP3 at a corner. Its device coefficients come from ngspice DC sweeps of copies of M1, M2, M3 and MP at the operating point of the core, run by the study deck benches/volterra.sch, and its network from AC runs of the core. The model, its comparison with the two-tone bench and the mismatch study are in doc/volterra_study.rst.

| Command                     | What it does                                                                   |
|-----------------------------|--------------------------------------------------------------------------------|
| `make test-volterra`        | the model's unit tests (tests/test_volterra.py), which `make test` runs as well |
| `make study-volterra`       | the model at typical and slow, the two-tone bench over IBCS, and their comparison |
| `make study-volterra-plot`  | the plot of the study (doc/volterra_iip3.png) from the runs of `make study-volterra`, which needs matplotlib |
| `make study-volterra-shift` | the two-tone bench at slow with the threshold of mn2 or mn3 moved by one Pelgrom sigma |

The comparison is printed and never gates CI.

## 7. Characterisation with CACE

The characterisation of the datasheet (doc/downconverter.rst, section 8) is run by CACE 2.13.0 from PyPI, the version that the registry serves, from the CACE datasheet cace/hk_downconverter.yaml. CACE ran on the IHP SG13G2 kit and ngspice 45 as installed, with no error or warning in its logs, so the fallback to plain ngspice decks through `signoff sim --at` was not needed.

The templates in cace/templates are xschem testbenches made from the benches in benches/ by `python3 -m hokvane.cace.template` (`make cace-templates`), and they are committed. Each template is its bench with the literal `.param` defaults turned into CACE conditions that keep those defaults, the corner and the netlist of the core included ahead of them, and a line that writes the figures to CACE's result file before the control block ends. Nothing else of the bench changes, and tests/test_cace_template.py fails when a committed template differs from what its bench makes. A corner is one CACE condition, a file of build/cace/corners written by `python3 -m hokvane.cace.corners` from the locked corners and the five crossings, with the kit's model sections, the temperature and VDD of signoff's run decks. The IIP3 of the twotone runs comes from the bench's own post script, called by CACE through cace/scripts/twotone.py.

Every parameter runs on the extracted core, CACE's netlist source `rcx`. Make copies the finger-merged view that signoff simulates (build/reduced/hk_downconverter.spice) to CACE's rcx netlist path build/cace/netlist/rcx after the GDS is built. CACE extracts a netlist of its own only when that file is missing or older than the GDS, so both tools simulate the same netlist. CACE still writes its Magic LVS netlist (source `layout`) to build/cace/netlist/layout, which no parameter uses.

The limits of the CACE datasheet mirror rows of the locked limits file, which CACE cannot read. Each parameter's description names its row, and tests/test_cace_datasheet.py fails when a limit, a row's frequencies or corners, or the written figures of a template drift apart.

| Command               | What it does                                                                 |
|-----------------------|------------------------------------------------------------------------------|
| `make cace-templates` | the templates of cace/templates from the benches                             |
| `make cace-check`     | the parameter supply_current_typical alone on the extracted core, one run at typical (about 20 s); `make test` and so CI run it |
| `make datasheet`      | every parameter on the extracted core with 4 jobs, the rows at typical (noise and match at every corner) by `signoff sim`, the table, the agreement records and the plots of doc/downconverter.rst, and the agreement check |

`make datasheet` took 52 minutes 42 seconds of wall time on 4 cores (2026-12-24, commit 256caaf), of which the CACE run took 51 minutes. CACE exits 2 when a parameter misses a limit somewhere in its conditions, which the target takes and the report lists. The agreement check (`python3 -m hokvane.cace.agreement`) fails when a point of `signoff sim` differs from CACE's by more than 0.1 dB (IIP3 0.3 dB), and tests/test_cace_agreement.py runs it on the committed records in doc/cace.

## 8. LO path

The LO path hk_lo_path (a CML divider by two, a non-overlapping phase generator and two clock boosters) takes LO2 at twice the LO frequency and drives the switch quad's LOP and LON, and hk_frontend holds it beside the unchanged core. The cells are drawn in xschem and have no layout yet, so signoff/frontend.toml runs its rows on the schematics and every item that needs a layout stands in signoff/pending. The datasheet of the path, with its figures at the four corners, the booster hazards, the hand checks and the attempts at the slow corners, is doc/lo_path.rst, and the design review of the path is section 5 of doc/design_review.rst.

| Cell          | Contents                                                                         | Ports                     |
|---------------|----------------------------------------------------------------------------------|---------------------------|
| hk_lo_divider | CML master-slave divider, gain pair, AC-coupled self-biased slicers               | CK, Q, QB, VDDLO, VSS     |
| hk_nonoverlap | two NAND gates, each phase ANDed with the other input inverted once               | A, AB, P1, P2, VDDLO, VSS |
| hk_booster    | driver chains, CB (15 um by 15 um cap_cmim), MPO, MB, stacked pull-down, switched well | IN, OUT, VDDLO, VSS  |
| hk_lo_path    | the divider, the generator and two boosters                                      | LO2, LOP, LON, VDDLO, VSS |
| hk_frontend   | hk_downconverter and hk_lo_path                                                  | as the core, with LO2 and VDDLO in place of LOP and LON |

The bench lopath (benches/lopath.sch) loads hk_lo_path with the quad's schematic and runs LO2 at 2.36 GHz with 40 % and then 60 % duty, and `python3 -m hokvane.bench.lopath` reads the gap, the boost, the junction forward bias, the VDDLO current and the difference of the high times from its two records.

| Command              | What it does                                                                 |
|----------------------|------------------------------------------------------------------------------|
| `make signoff-frontend` | the whole signoff run of hk_frontend                                      |
| `make study-lo-hand` | the capacitances of the booster from the operating point, the plateau, supply current and gap by hand, with benches/studies/lopath_hand.spice (doc/lo_path.rst, section 7) |
| `make study-lo-duty` | the conversion bench of hk_frontend with LO2 at 40 and 60 % duty at the four corners, outside CI |

`.ci/run` on a clean clone of commit aecced0, with CI=true, an empty HOME and the process pinned to 2 cores, took 46 minutes 28 seconds end to end on 2026-12-24 and printed SIGNOFF OPEN for both configurations. The core's signoff run took about 32 minutes of that (spec 1,299 s, faults 399 s) and the frontend's about 16 (spec 810 s, faults 139 s), so the run leaves 13.5 minutes of the 60-minute budget.
