# lavwideband

lavwideband is a library of layout primitives for IHP SG13G2 and, built only from it, a three-cell conventional distributed amplifier (`cda`) for an optical-link front end. Each primitive is a parameter class that checks its legal range and then writes three views from the same values: a GDS drawn with klayout.db and the kit's SG13_dev PCells, a SPICE subcircuit for LVS and simulation, and a pin list.

| Primitive | Devices | Ports | Notes |
|---|---|---|---|
| `cascode` | two npn13G2 (Nx from 1 to 10) | `c`, `b`, `bcb`, `gnd` | CE emitter taken to the Metal1 ground on both sides, inside a contacted tie ring |
| `microstrip` | none | `p` (both ends), `gnd` | TopMetal2 strip from 2 to 20 um wide (TM2.a) over a Metal1 ground strip of at most 28 um (Slt.c) |
| `tie_ring` | Activ, pSD, Cont, Metal1 | `gnd` | a continuous row of contacts, so every part of the Activ is within 6 um of one (LU.d1) |
| `microstrip_fixture` | rppd | `p`, `gnd` | the strip ending through a via stack in an rppd to `gnd`, with a tie ring |

The amplifier itself is not drawn yet. `signoff/pending` lists every part of the specification that is not built.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, ngspice, Magic, netgen, Python 3.11 and the sign-off command `signoff`, which the project requires. On a fresh machine:

```
make        # builds every layout and netlist from source, runs the project's rules and signoff on both configurations
make test   # makes a venv in .venv and runs the tests with pytest
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `signoff/primitives.toml` must end so; `signoff/cda.toml` ends `SIGNOFF OPEN` while the block is not built, with every open item in `signoff/pending`.

## Layout

Layouts run in `klayout -zz -r` with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`, which the Makefile does. PCell parameters are passed as strings with units (`"0.9u"`). Every coordinate is on the 5 nm grid. The parameter checks, SPICE views and pin lists import without KLayout.

| Command | Writes |
|---|---|
| `make primitives` | `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/pins/CELL.json` (each pin's name, net, layer, box in um and direction) for every library cell |
| `make rules` | the substrate-tie rule on every built GDS; it fails when any cell fails |
| `make signoff` | `signoff run` on `signoff/primitives.toml` and `signoff/cda.toml` |
| `make pending` | prints `signoff/pending` |

## Substrate-tie rule

The kit's LU.b accepts the uncontacted pSD ring that the npn13G2 PCell draws, so removing a cell's tie ring cannot fail the kit's DRC. `rules/substrate_tie.py` requires a contacted pSD tie on `gnd` within 20 um of every npn13G2, rppd and cap_cmim. It runs as a gate in CI, and the planted fault `tests/faults/no_tie_ring.patch` must make it fail.

## Sign-off configurations

| Configuration | Cells | Notes |
|---|---|---|
| `signoff/primitives.toml` | `cascode` (Nx = 4) with `cascode_nx1` and `cascode_nx10`, `microstrip_fixture` with `microstrip_fixture_narrow` and `microstrip_fixture_wide` | the defaults and the ends of each range. `tie_ring` and `microstrip` hold no device, which LVS refuses, so their default instances are judged inside `cascode` and `microstrip_fixture` |
| `signoff/cda.toml` | `cda` | not drawn yet (`layout = ""`) |

Both include the locked limits of their name, copied unchanged from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. The primitives carry one bench, `benches/cascode_op.sp`, which mirrors 1.5 mA per emitter into the extracted cascode at each corner and holds the collector current per emitter to the npn13G2 rating of 3 mA. In `signoff run signoff/primitives.toml` the largest is 1.63 mA per emitter, at the fast corner (1.55 mA at slow, 1.60 mA at tt).
