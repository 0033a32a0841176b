# Testbenches

Every row of the specification is measured by an xschem testbench in this folder. `make benches` netlists each one to `build/benches/NAME.spice` (rule in `bench.mk`), with the first text line of the testbench as the deck's title line. signoff runs the decks as the `[[bench]]` entries of `signoff/downconverter.toml` and `signoff/frontend.toml`, and supplies the models, the corner, the temperature and the cells.

## 1. Conventions

The DUT is `hk_downconverter`, whose ports are, in order, RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS. Inner nets are probed as `v(xdut.gmp)`, `v(xdut.gmn)`, `v(xdut.xp)` and `v(xdut.xn)`. The CS gate bias is the net of the port IBCS, the diode node of the CS replica. VCM is left open unless a bench moves the mixer common mode.

Every bench uses the source, LO and load below.

| Item      | Definition                                                                                      |
|-----------|-------------------------------------------------------------------------------------------------|
| RF source | single-ended 50 ohm port (RS between the source and PORT), ideal 1:2 impedance balun `balun.sym` with its centre tap at VSS |
| Power     | available power of the 50 ohm port per tone, EMF amplitude sqrt(8 x 50 ohm x P)                  |
| LO        | LOP and LON from 0 V to {vdd}, 50 % duty, 20 ps edges, at frf - 20 MHz                          |
| LO static | LOP at {vdd} and LON at 0 V, for .ac, .noise and the transconductor two-tone run                |
| IF load   | 1 pF from each IF output to VSS and 10 kohm between IFP and IFN                                  |
| Bias      | ideal currents from VDD into IBCG and IBCS (params ibcg = 60 uA and ibcs = 110 uA)               |

The twotone bench writes its waveform to its run folder, and its post script (`python3 -m hokvane.bench.twotone`) reads the tones by exact-frequency integrals. The soa bench holds no analysis of its own. The scan (`python3 -m hokvane.bench.soa`, a command of signoff) includes signoff's header and netlist, adds the saves and the transients at 0.6 and 1.2 GHz and reads every MOS terminal pair from the waveforms (doc/soa_scan.rst). The dsbnoise bench holds the port noise source VPN and no analysis. Its command (`python3 -m hokvane.bench.dsbnoise`) runs .noise and .ac with the LO static to size a source across every element above its threshold, then the transients with every source and with the port alone, and reads the IF density (doc/dsb_noise.rst). The other benches compute their figures in ngspice.

The benches conversion_frontend, supply_frontend and soa_frontend hold `hk_frontend`, whose ports are, in order, RFP RFN LO2 IBCG IBCS IFP IFN VCM VDD VDDLO VSS, and signoff/frontend.toml runs them under the names conversion, supply and soa. Each is the bench of the core with its LO replaced. One source drives LO2 from 0 V to {vdd} at 2 flo with 20 ps edges, high for the fraction `duty` of its period (0.5 by default), and VDDLO has its own source at {vdd} (in the soa bench, the ramp of VDD). Inner nets of the core are probed through its instance, as `v(xdut.xcore.gmp)`, and the LO phases as `v(xdut.lop)` and `v(xdut.lon)`.

The lopath bench holds `hk_lo_path` (ports LO2 LOP LON VDDLO VSS) loaded by the quad's schematic, whose channel nodes sit at VCM = 0.15 V. VDDLO ramps from 0 V to {vdd} in 4 ns, and LO2 runs at 2.36 GHz with 40 % and then 60 % duty. The deck writes both records, and its post script (`python3 -m hokvane.bench.lopath`) reads the gap, the boost, the junction forward bias of every device of the path, the VDDLO current and the high times over the last 10 LO periods (doc/lo_path.rst, section 4).

Each deck sets `.option rshunt=1e12`, runs ngspice with `set num_threads=1`, takes the supply from {vdd} and the RF frequency from {frf} with defaults given by `.param`, and prints each figure as `name = number`. Braces in an attribute of a testbench are escaped as `\{` and `\}`.

## 2. Running a bench

`signoff sim signoff/downconverter.toml BENCH --schematic --corner typical --at frf=6e8` runs one bench on the schematic and prints its figures and the rows they meet. The corners are typical, slow, slow_lowres and fast.
