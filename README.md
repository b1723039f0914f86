# lincds

lincds sizes switched-capacitor front ends on the SkyWater 130 nm process (sky130A). It comes with
the blocks it has sized, drawn and signed off for a battery-powered biopotential sensor chip
(1.62 V to 1.98 V, -40 C to 125 C): a three-phase correlated double sampling (CDS)
instrumentation amplifier with a gain of 10, and the bootstrapped sample-and-hold that drives a
10-bit ADC.

So far `lincds size ia` sizes the instrumentation amplifier's OTA, bias reference, switches and
capacitors from design/ia.toml at the 25 corners of the specification (doc/sizing.rst). The OTA
is drawn in xschem from those sizes, laid out from Magic's sky130A device generators and placed
and wired with klayout.db, and its drc, lvs, pex and lef checks pass. The bias block (a
weak-inversion beta multiplier with its start-up circuit, giving VBP, the cascode biases, VREFI and
the triode bias VTRI) is drawn and laid out the same way as three cells, bias_core, bias_startup and
bias, and biases the OTA bench; its start-up bench runs on the extracted cells (doc/bias.rst,
doc/bias_layout.rst). The bootstrapped switch of the input sampling, shorting and PHI3 switches
is the cell bootstrap_switch, sized by the tool, drawn and laid out the same way. Its cascoded
pull-down opens the main device before anything else moves. A switch bench on the extracted cell
gives Ron, tracking, the gate level over the longest on time, the charge at the opening and
closing edges from a model of the OTA output that the tool writes, and the largest voltage across
any device, which `lincds stress` reads from the bench's waveforms. The bench adds the wells'
junctions from the areas that `lincds wells` reads off the layout (doc/switch.rst,
doc/bootstrap_layout.rst). The sizing stands on gm/ID
tables of nfet_01v8 and pfet_01v8 at every unit width it draws, built from ngspice sweeps at every
process corner, supply end and temperature end (doc/gmid.rst). `lincds check ia` holds the tool's
A1, A3, A1/A3, GBW and currents to the OTA bench on the extracted layout, and `lincds offset-bound
ia` checks eq. 3 from the simulated A1 and A3 against twice the eq. 5 bound (doc/sizing.rst). The design equations of the reference
paper are in lincds/equations.py, recomputed against its Table I in the unit tests
(doc/equations.rst). The rest of the amplifier and the sample-and-hold follow. Everything not met
or not built yet is listed in signoff/pending.

## Commands

Set up and run the main job (gm/ID tables, sizing, netlists, layout, views and sign-off):

    python3.11 -m venv .venv && .venv/bin/pip install -e ".[test]" && make PYTHON=.venv/bin/python signoff

Run the tests (the tables, unit tests, the tables' check against a second simulation, then the
whole build and sign-off, and after it the tool's predictions and the offset-bound check against
the sign-off run's OTA bench, as CI does):

    make PYTHON=.venv/bin/python check

CI runs `.ci/run`, which installs what it needs into .venv and then runs the second command,
with the seconds since its start in front of every line. The unit tests run on two processes
(pytest-xdist, `TEST_WORKERS=2`), each test module on one of them.
A test that stands for a listed miss (a lincds:miss row of signoff/pending) is marked as a strict
expected failure and printed with its row. It fails the run once it starts to pass, and the row
is then dropped.

The tables alone are `make PYTHON=.venv/bin/python tables` (about 7.5 minutes on 2 cores), and
`.venv/bin/python -m lincds tables-check --survey build/gmid build/gmid/survey` measures the
lookup between grid lengths. `make PYTHON=.venv/bin/python sizes` sizes the amplifier into
build/sizes/ (about a minute on one core, of which reading the 189 tables takes more than half)
and prints the sizing report. `make PYTHON=.venv/bin/python bench-sizes` times one such run into
build/bench/sizes/ and never rebuilds the tables. After a change that moves a size,
renew the committed record with `cp build/sizes/ia.sizes.toml design/ia.sizes.toml`, or sign-off's
rebuilt check fails. `make PYTHON=.venv/bin/python predictions offset-bound`, after a sign-off
run, makes the two checks against the OTA bench. A prediction more than 20 % off or an eq. 3 above
twice eq. 5 fails them unless signoff/pending lists it as a lincds:miss row.

## CI time

CI must end within 60 minutes on a 2-core machine. These are the steps of `.ci/run` on a clean
clone with an empty HOME, held to two cores with `taskset -c 0,1`, from the seconds that `.ci/run`
now prints on each line (439bd17), against the same run of e558a9a, whose log gave only some of
its steps.

| Step | e558a9a | 439bd17 |
|---|---|---|
| install into .venv | 29 s | 30 s |
| gm/ID tables (two workers) | 545 s | 500 s |
| unit tests | 516 s on one core | 195 s on two processes |
| tables-check | 290 s for these five rows together | 55 s |
| sizing (`lincds size ia`) | 120 s | 56 s |
| netlists, layout and LEF | (above) | 12 s |
| drc, lvs, pex and lef checks | (above) | 10 s |
| spec benches | 637 s | 537 s |
| faults | 731 s (6 faults) | 435 s (7 faults) |
| second OTA simulation, predictions and offset bound | (above) | 1 s, no second simulation |
| all of `.ci/run` | 47 min 48 s | 30 min 23 s |

The target of 30 minutes is missed by 23 s. Most of what is left is the tables, the switch bench
and the bias block's start-up bench. The switch bench takes about 140 s of one core per corner at
its 5 ns steps. In runs of its tt deck outside CI, 20 ns steps moved its charges by up to 0.04 fC,
and 50 ns steps raised its settled device voltage to 1.001 VDD. The start-up bench runs in four
of the faults, at 0.1 us steps over its 1.3 ms ramp, and coarser steps moved its fast delay.

## Tools

The machine must have ngspice, xschem, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT` (default /opt/pdk), and `signoff`, the sign-off command that judges the blocks. Only
the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` means that all
that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| lincds/ | the Python package: kit facts (lincds/pdk/sky130.py), gm/ID tables and lookup, design equations and clock, design inputs, the sizing and its report, sizes, layout generator |
| design/ | the design's inputs (design/ia.toml) and the record of the tool's sizes (design/ia.sizes.toml, generated) |
| xschem/ | schematics, symbols and testbenches |
| layout/ | Magic scripts used by the build |
| signoff/ | the locked limits, the project's sign-off configuration and the pending list |
| doc/ | design notes, bench results and the design review table |
| tests/ | unit tests, their inputs (tests/cases) and planted faults (tests/faults) |

Build output goes to build/ and is never committed.
