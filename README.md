# Islora

Islora is a Python sizing tool that takes an analog block from equations to an extracted,
corner-checked layout on the SkyWater SKY130 PDK (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po
and res_high_po at 1.8 V). The first block is isl_integrator, the 12-bit programmable active-RC
integrator of the CMOS quadrature signal generator for impedance spectroscopy (Márquez et al.,
"A CMOS Self-Contained Quadrature Signal Generator for SoC Impedance Spectroscopy", Sensors 2018,
Section 2.1). The second, for a later release, is a delta-sigma modulator that reuses it.

How isl_integrator must be driven and loaded:

- VCM, DUMP and LREF are each driven from a VDD/2 source of 100 ohm or less up to f_int, as the benches
  drive them. The ladder's signal current flows into LREF, so LREF's source resistance enters the
  ladder's division and the DNL at the carries.
- VOUT carries at least 5 pF, the load for which the op-amp's margins are given (its loop bench loads
  OUT with 100 kOhm in parallel with 5 pF to VCM). A lighter load is not easier: with nothing on VOUT
  the op-amp's loop is unstable at fast transistors, -40 C, 1.98 V and high passives.

## Commands

On a fresh machine these two commands do all set-up and work:

| command | what it does |
|---|---|
| `bash .ci/run` | installs the packages, builds every table, netlist and layout from source, runs `signoff run signoff/integrator.toml`, prints `signoff/pending`, runs the tests, and runs the carry, carry_high and startup benches once at tt (`make check-benches`) |
| `make test` | runs the tests (after the first command has made `.venv`) |

`make` alone builds the views, writes the nodesets and signs the views off, once `.venv` exists.
signoff is not given the schematic netlist of isl_integrator yet, because the locked rows ask for 64
carry samples and 64 startup samples, which do not fit CI's hour on two cores with the rest
(signoff/pending, islora:integrator_in_signoff). CI runs the carry benches and the startup bench once
at tt outside signoff instead (`make check-benches`). A run that breaks a solving rule (a stepping
note, a nodeset on a missing net, X more than 10 mV off VCM, a guarded net outside the supply) is
void and fails, and so does a run over the budget's counts. The steps can be run one at a time:

| step | command | result |
|---|---|---|
| gm/ID and mismatch tables | `make tables` | build/tables/CORNER.npz for tt, ss, ff, sf and fs, and build/tables/mismatch_tt.npz and mismatch_ss.npz (A_VT, A_beta) |
| sizing | `make size` | build/design/opamp.toml, passives.toml, ladder.toml, decoder.toml, comparator.toml and csdn.toml; the committed copies in design/ are what the views use, and signoff checks that they equal the rebuilt ones |
| schematics and benches | `make schematic` | xschem/*.sch and *.sym, build/netlist/*.spice (isl_opamp, isl_comparator, isl_csdn, isl_integrator, and the study cell isl_csdn_binary), benches/loop.spice, swing.spice, carry.spice, carry_high.spice and startup.spice |
| nodesets | `make nodesets` | build/nodeset/CORNER.spice for tt, ss_hot, ff_cold and ss_hot_fastrc, from a power-up and trim search of isl_integrator followed by a checked operating point at code 4095; every operating point of the carry benches starts from it |
| layout | `make layout` | Magic Tcl in build/layout, GDS in build/gds |
| sign-off | `make signoff` | `signoff run signoff/integrator.toml` |
| benches outside signoff | `make check-benches`, or `.venv/bin/python -m islora.measure.run carry --corners ss_hot_fastrc --seeds 30 --budget` (`--csdn binary` for the binary-decoding study cell) | the carry, carry_high and startup benches on the schematic netlist of isl_integrator, at chosen corners and seeds, in build/check or build/studies/csdn, with each run's loads, resets, operating points, largest Newton count of an operating point and CPU seconds |

## Tools

The project needs these tools on PATH, as the chip machine provides them: ngspice, xschem, Magic,
netgen, KLayout and `signoff`. `signoff` is the project's sign-off command. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing
item is on the list of open items in signoff/pending, which CI prints. No release is made while
that list holds a row.

Python packages (numpy, scipy, jinja2, pytest) are installed into `.venv` by `.ci/run`. The plan
named spicelib as well, but nothing in Islora reads its formats yet, so it is not installed.

## Layout of the repository

| folder | contents |
|---|---|
| islora/ | the tool: kit, device tables, sizing, schematic and layout writers, bench post scripts |
| design/ | sizes written by the sizing step, read by the schematic and layout writers |
| xschem/ | generated schematics, symbols and testbenches |
| benches/ | testbench decks netlisted by xschem, run by signoff |
| signoff/ | the locked specification, the sign-off configuration and the open items |
| doc/ | the design review table, the op-amp's design notes and the studies |
| studies/ | benches of studies run outside CI, each with its command in the study's document |
| tests/ | tests; own inputs in tests/cases, planted faults in tests/faults |
