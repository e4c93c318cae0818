<!-- ---------------------------------------------------------------------------
  README.md : kurrentscale overview and set-up commands
---------------------------------------------------------------------------- -->
# kurrentscale

kurrentscale sizes a built-in IDDQ current sensor for a digital core and builds the sensor's xschem schematics, klayout.db layouts and ngspice benches, on SKY130 at 1.8 V and on SG13G2 at 1.2 V. The sensor follows the partitioned scheme of "A current monitoring technique for IDDQ testing in digital integrated circuits".

At this stage the repository holds the tunable Wilson current-mirror amplifier (`tcma`): its schematic for both kits, its SKY130 layout with a guard-ring check, the gain bench, which composes all 961 codes from eight solved bias states an injection count, and the full sweep of all codes as that bench's second simulation. The first step of the sizing tool is there too: `kurrentscale characterise` reads a core's Yosys gate netlist with its partition and test vectors, characterises the cell states it uses as signed leakage tables in ngspice, and prints each half's current into its virtual ground for every vector (doc/core.rst); flip-flops and latches are characterised with their stored values and retention; `kurrentscale junctions` splits a SKY130 core's ground currents into channel supply and junction sink; three reference cores a kit, each with its registers, are in tests/cases/cores. `kurrentscale fit` fits the seed paper's leakage equation to single kit devices, and the sensor's model on those fits predicts both virtual grounds of every vector: `kurrentscale predict` prints them from the model and `kurrentscale simulate` from a whole-core ngspice deck with the mirror, and the tests compare the two on all three reference cores of both kits (doc/model.rst). The rest of the sensor (comparator, footers, switch box) and the sizing are not built yet.

## 1. Set-up and the two commands

The project needs a machine that has ngspice, xschem, KLayout, Magic, Netgen, Yosys with its yosys-filterlib, the SKY130 and SG13G2 process kits under `PDK_ROOT`, Python 3.11 or newer, and the sign-off command `signoff`. The netlist step reads cell pins and Boolean functions from the kits' Liberty files through yosys-filterlib, the Liberty filter that ships with Yosys, which reduces the 12.8 MB SKY130 typical file to its cells, pins and functions in about 0.1 s and adds no Python dependency. Both commands below install the Python package with its test extras first.

The main job builds the bundled SKY130 mirror from source and signs it off:

    python3 -m pip install -e '.[test]' && make sky130

The test command runs the unit tests, builds every netlist, bench and layout of both kits, and runs `signoff run` whole on both configurations (continuous integration calls it through `.ci/run`):

    python3 -m pip install -e '.[test]' && make check

## 2. Sign-off

`signoff` is the project's sign-off command and is a tool the project needs; it is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's one list of open items, which `make check` prints at its end.

The specification is the pair of locked limits files `signoff/bics_sky130.limits.toml` and `signoff/bics_sg13g2.limits.toml`, included by the two configurations `signoff/bics_sky130.toml` and `signoff/bics_sg13g2.toml`.

## 3. Layout of the repository

The table below lists where things are.

| Path | Contents |
|---|---|
| kurrentscale/ | the Python package: kit table, design points, netlist and bench rendering, ngspice runs of benches outside sign-off, the core netlist reader (netlist), leakage tables (leakage), the characterise step, register tables (register), the junction split (junction), the device fit (fit, with its committed tables in kurrentscale/fits), the sensor's model with predict, simulate and the acceptance (model) and the model's mirror gain against the gain bench (mirror_gain) |
| kurrentscale/layout/ | SKY130 technology table, primitives, the tcma generator and the guard-ring check |
| xschem/ | schematics, the project's own symbols with one device map a kit, one xschemrc a kit |
| benches/ | jinja2 templates of the sign-off benches and of gain_sweep, the gain bench's second simulation |
| designs/ | design points of the reference instances |
| signoff/ | configurations, locked specification copies, the pending list |
| tests/ | pytest; tests/cases holds inputs written here (tests/cases/cores the reference cores), tests/faults the planted faults |
| doc/ | datasheet, design review table, budget; doc/studies holds the study scripts |
