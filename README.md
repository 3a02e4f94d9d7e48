# muster-rows

muster-rows is a standard-cell library for IHP SG13G2 built around the
embedded-logic flip-flop (ELFF), with a test die for a shuttle. Every cell is
generated in Python 3.11 from a transistor-level topology. The same topology
writes the CDL schematic, is placed in one NMOS and one PMOS row with shared
gate columns, and is wired by the library's own router into a GDS drawn with
gdstk. Each cell is placed twice, by a beam search over column orders and by
an exact placer solved with OR-Tools CP-SAT, and the narrower placement that
routes is drawn. No kit cell or PCell is used in a layout.

The cells sit on a 3.36 um high row (eight Metal1 tracks of 0.42 um) on the
0.48 um site `MusterSite`. Row cells have no ties of their own, and the TAP
cell carries the well and substrate ties at the pitch that the latch-up rules
allow. The template and its binding rules are given in the muster Row Template
document (doc/template.md).

The timing and power views come from the project's own ngspice runs on the
netlist that `signoff extract` writes, at typ_1p20V_25C and slow_1p08V_125C.
The method is given in the muster Characterisation document
(doc/characterisation.md).

Every view is written under `build/`. `make views` copies the built views to
`cdl/`, `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, each committed file
naming its generator in its first line, and the sign-off compares each
committed view with a fresh build.

`make reports` writes two generated documents beside the views. The muster
Area and Transistor Count document (doc/area.md) sets each ELFF cell beside
the kit pair that it replaces, from both LEF files. The muster Delay and Power
against the Kit Pairs document (doc/ppa.md) sets the same cells beside the
same pairs in delay, hold, energy per cycle and leakage, each read by OpenSTA
from the library's and the kit's Liberty files at both corners.

Each ELFF cell is extracted a second time by klayout-pex, beside a TAP as in
a placed row, and a vector sequence is run on that netlist in ngspice at both
corners and on the cell's Verilog model in Icarus. The sampled outputs must
agree. klayout-pex installs on Python 3.12 only, while the generator is
pinned to Python 3.11, so klayout-pex runs as an external tool from a virtual
environment of its own (`.venv-kpex`, pinned in `requirements-kpex.txt`). The
check is described in the muster Function Check document (doc/function.md).

The central cells are placed and routed in a core block by
OpenROAD-flow-scripts with the kit's ihp-sg13g2 platform. The configuration
in `die/` lays the library over that platform, and the block and its flow
are described in the muster Core Block document (doc/block.md).

## 1. Commands

The two commands below do all set-up on a fresh clone, including the Python
virtual environment and its pinned packages.

| Command | Action |
|---|---|
| `make` | builds every view under `build/` and copies them to their committed places |
| `make block` | places and routes the core block under `build/block/` |
| `make function` | runs the function check of the ELFF cells on their klayout-pex extractions |
| `make check` | runs the unit tests, the function check and `signoff run signoff/elff.toml` |
| `make compare` | characterises every cell by the reference and the default method and compares their Liberty files |
| `make between` | reads each setup, hold, recovery and removal table with OpenSTA between its points and compares it with searches there |

`.ci/run` installs what the build uses, builds from source, runs `make check`
and prints the pending list with the wall time of each stage.

## 2. Sign-off

The project needs the tool `signoff`, which judges the library in the kit's
DRC and LVS decks, extraction, abstracts, abutment, logic, timing models and
the specification's benches. Only a last line of SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that every failing item stands on a row of
`signoff/pending` with its reason, and the library is not signed off.

## 3. Requirements

The build needs GNU Make, Python 3.11 with venv, the IHP SG13G2 kit under
`$PDK_ROOT`, and KLayout, Magic, Netgen and ngspice on the path for the
sign-off. The function check needs Python 3.12 with venv for klayout-pex and
Icarus Verilog. The core block needs OpenROAD and Yosys on the path and
OpenROAD-flow-scripts.

The build reads the environment variables in the table below. Only
`PDK_ROOT` must be set. The build sets `PDK` to ihp-sg13g2 for every tool and
ngspice run itself, so a shell whose `PDK` is unset or names another kit
does not change the result.

| Variable | Read by | Meaning | Default |
|---|---|---|---|
| `PDK_ROOT` | every stage | folder that holds ihp-sg13g2 | none, must be set |
| `PYTHON_BASE` | Makefile | Python 3.11 for `.venv` | /usr/bin/python3.11 |
| `KPEX_PYTHON` | Makefile | Python 3.12 for `.venv-kpex` | the pyenv copy beside the pyenv command, else `python3.12` |
| `FLOW_HOME` | Makefile | OpenROAD-flow-scripts flow folder | /opt/orfs/flow |
| `BLOCK_CORES` | Makefile | cores given to the block flow | 2 |
| `MUSTER_NGSPICE` | characterisation, function check | ngspice command | `ngspice` |
| `MUSTER_KPEX` | function check | klayout-pex command | `.venv-kpex/bin/kpex` |
