# Hokvane downconverter core

The core is an inductorless downconverter for 0.3 to 1.2 GHz on IHP SG13G2 at 0.9 V. A pseudo-differential common-gate common-source transconductor cancels the noise and the third-order distortion of its input device and drives a double-balanced ring mixer of NMOS-PMOS switches, with a 20 MHz IF and low-side LO. It follows the CG-CS mixer of "Design of a Low-Voltage and Low-Distortion Mixer Through Volterra-Series Analysis" (Section II). Every cell is drawn by a Python generator on klayout.db and has an xschem schematic drawn apart from it, so LVS compares two independent descriptions.

## 1. Commands

Both commands are run from the repository's root.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | builds every view (GDS, LVS netlists) and runs `signoff run signoff/downconverter.toml` |
| `make test` | runs the pytest tests, the guard-ring check on every built GDS and the signoff run that CI needs |

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and the list printed by CI says what is still open. `.ci/run` installs what the project uses, builds every view from source, runs `make test` and prints `signoff/pending`.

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

CACE is planned to drive the xschem benches for the datasheet once the benches exist. No bench is written yet, so CACE is not installed or run. No package that the project asked for was refused.

## 3. Layout

The repository is laid out as below.

| Path        | Contents                                                           |
|-------------|--------------------------------------------------------------------|
| hokvane/    | layout generators (hokvane.layout) and the guard-ring check        |
| xschem/     | schematics, symbols and the netlisting rule                        |
| benches/    | testbenches and study decks                                        |
| signoff/    | sign-off configuration, the locked limits and the pending list     |
| doc/        | design review table and reports                                    |
| tests/      | pytest tests, own cases, fixtures and planted faults               |

## 4. Cells

The cells below are built in this release step. Each is generated on a 2 um unit finger at L = 0.13 um, inside a closed ptap ring that is its VSS port. Areas are the bounding boxes that signoff reports, rounded, from the `signoff run signoff/downconverter.toml` that `make test` ran on 2026-12-22 (hk_cg_device.area_um2=157.47, hk_cs_pair.area_um2=298.59).

| Cell         | Devices                                                    | Ports          | Area       |
|--------------|------------------------------------------------------------|----------------|------------|
| hk_cg_device | M1, 80 fingers in 4 rows, 8 off dummies on the source diffusion | D G S VSS | 157 um2    |
| hk_cs_pair   | M2:M3 = 120:20 fingers in 5 rows, common-centroid, shorted dummies | D G2 G3 VSS | 299 um2 |

The rows share their gate bars, and every net leaves its cell on a Metal3 column with its label. The guard-ring check (`python -m hokvane.guardring`) fails when a MOS gate or an rppd body is not enclosed by a closed, contacted and Metal1-strapped tap ring of the right type within 10 um. The cells, rows and faults that are not built yet are listed in `signoff/pending`.
