# lincds

lincds sizes switched-capacitor front ends on the SkyWater 130 nm process (sky130A). It comes with
the blocks it has sized, drawn and signed off for a battery-powered biopotential sensor chip
(1.62 V to 1.98 V, -40 C to 125 C): a three-phase correlated double sampling (CDS)
instrumentation amplifier with a gain of 10, and the bootstrapped sample-and-hold that drives a
10-bit ADC.

So far the instrumentation amplifier's OTA is drawn in xschem, laid out from Magic's sky130A device
generators and placed and wired with klayout.db, and its drc, lvs, pex and lef checks pass. The
gm/ID tables of nfet_01v8 and pfet_01v8 that the sizing tool will stand on are built from ngspice
sweeps at every process corner, supply end and temperature end (doc/gmid.rst). The design
equations of the reference paper are in lincds/equations.py, recomputed against its Table I in
the unit tests (doc/equations.rst), and the clock is described once in design/ia.toml. The rest
of the amplifier, the sizing itself and the sample-and-hold follow. Everything not met or not built yet
is listed in signoff/pending.

## Commands

Set up and run the main job (gm/ID tables, netlists, layout, views and sign-off):

    python3.11 -m venv .venv && .venv/bin/pip install -e ".[test]" && make PYTHON=.venv/bin/python signoff

Run the tests (unit tests, the tables and their check against a second simulation, then the whole
build and sign-off, as CI does):

    make PYTHON=.venv/bin/python check

CI runs `.ci/run`, which installs what it needs into .venv and then runs the second command.
A test that stands for a listed miss (a lincds:miss row of signoff/pending) is marked as a strict
expected failure and printed with its row. It fails the run once it starts to pass, and the row
is then dropped.

The tables alone are `make PYTHON=.venv/bin/python tables` (about 3 minutes on 2 cores), and
`.venv/bin/python -m lincds tables-check --survey build/gmid build/gmid/survey` measures the
lookup between grid lengths.

## Tools

The machine must have ngspice, xschem, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT` (default /opt/pdk), and `signoff`, the sign-off command that judges the blocks. Only
the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` means that all
that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| lincds/ | the Python package: kit facts (lincds/pdk/sky130.py), gm/ID tables and lookup, design equations and clock, sizes, layout generator |
| design/ | the design's inputs (design/ia.toml) and the sizes record (design/ia.sizes.toml) |
| xschem/ | schematics, symbols and testbenches |
| layout/ | Magic scripts used by the build |
| signoff/ | the locked limits, the project's sign-off configuration and the pending list |
| doc/ | design notes, bench results and the design review table |
| tests/ | unit tests, their inputs (tests/cases) and planted faults (tests/faults) |

Build output goes to build/ and is never committed.
