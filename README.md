# Skarv

Skarv is a current-mode cell library for IHP SG13G2. It ports the quaternary modular adder of
Zhou and Mavretic ("Quaternary modular adder with application in correlative coding techniques")
from BiCMOS to 1.2 V CMOS current-mode logic, and adds binary CML gates and a latch in the same
style. Every cell sits on one row template (`doc/template.rst`) and takes its tail currents from
the bias rail VBN, which `skv_bias` drives.

## Commands

    make          # the main job: every cell, its LEF and its extraction, into build/
    make test     # pytest on two workers, then make, then signoff run signoff/skv.toml once

`make views` copies the built LEF into `lef/` for a commit. `.ci/run` creates the Python venv
under `build/` and calls `make test`.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not ship. It is
configured in `signoff/skv.toml`, which includes the locked specification
`signoff/skv.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failed items that all stand in `signoff/pending`, each with its reason,
and the library is not finished while that list holds a row.

## Requirements

| tool | version |
|---|---|
| Magic | 8.3 |
| KLayout | 0.30, with its Python module |
| ngspice | 45 |
| netgen | 1.5 |
| OpenROAD and OpenSTA | as shipped with OpenROAD-flow-scripts |
| signoff | the machine's sign-off command |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python | 3.11 with `venv`; the `klayout`, `pytest` and `pytest-xdist` packages are installed from PyPI into `build/venv` |

No named package has been replaced.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | schematics, written by hand |
| `layout/` | one klayout.db script a cell |
| `magic/` | Magic device generation and LEF writing |
| `benches/` | ngspice testbenches, and in `benches/second/` the decks that check bench figures a second way |
| `lef/` | committed LEF views, rebuilt and compared by signoff |
| `verilog/` | Verilog models |
| `block/` | OpenROAD files for blocks, such as the track file |
| `skarv/` | the Python package: template, drawing, checks and measurements |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and in `signoff/attempts/` the records of the attempts at rows not met |
| `tests/` | pytest tests, own cases in `tests/cases/`, files from signoff's output in `tests/fixtures/`, planted faults in `tests/faults/` |
| `doc/` | specification, template, design review and run times |
