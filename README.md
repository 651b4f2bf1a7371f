# cellcornerpower

cellcornerpower characterises the IHP sg13g2 flip-flops, latches and clock gate at supply and temperature corners that the kit does not ship. Every figure in its Liberty files comes from its own ngspice runs on the kit's transistor netlists, measured with charge monitors in the manner of the paper "Measuring the weighted power of CMOS latching circuits" (section 4). Nothing is taken from a shipped table.

## Set-up

On a fresh machine, from the repository's root. Set up and run the main job, the default plan in `config/mission.toml` on its corners:

```
bash tools/setup.sh && .venv/bin/cellcornerpower build
```

Set up and run the tests:

```
bash tools/setup.sh && .venv/bin/pytest -q
```

The libraries are written to `build/lib/CORNER/LIBRARY.lib`, and each job's measured figures to `build/results/CORNER/CELL/`. Results are cached in `build/cache` under a key of everything that ngspice receives and everything that measures its vectors, so a second build of the same plan runs no simulation (`--no-cache` runs everything again).

| command | what it does |
| --- | --- |
| `cellcornerpower write` | rewrites the Liberty files and reports from stored results |
| `cellcornerpower remake CELL CORNER KIND...` | runs some job kinds again from the stored inputs, then writes |
| `python -m checks.constraint_unseen` | searches every constraint table afresh at two off-grid points and compares with the written library (`--seed N` draws random points instead, a score and not a gate) |
| `python -m checks.pending signoff/pending` | refuses a pending list that holds an accuracy gate or an unreadable row |
| `cellcornerpower benchmark` | times one table row in the binding against the same decks run as `ngspice -b` processes |

## Tools

| tool | use |
| --- | --- |
| Python 3.11 with numpy, scipy, jinja2, liberty-parser, pytest | the package, installed by `tools/setup.sh` into `.venv` |
| ngspice 45 with libngspice | every simulation, through ctypes |
| OpenSTA (`sta`) and Yosys | read the written Liberty in sign-off |
| `signoff` | the project's sign-off of the written libraries |

`signoff run signoff/sample_typ.toml` and `signoff run signoff/sample_mission_low.toml` judge the two sample libraries. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

InSpice is not used. Its job here is only to hand decks to libngspice and read vectors back, which takes a ctypes binding of under 200 lines (`cellcornerpower/ngspice.py`) with no further dependency.

## Layout

| path | contents |
| --- | --- |
| `cellcornerpower/` | kit and corner set-up, libngspice binding, experiments, measurement, Liberty writer, command line |
| `templates/` | SPICE deck templates and the Liberty template (jinja2) |
| `cells/` | one description per cell: pins, functions, arcs with their side states, leakage states |
| `config/` | corners and the default plan |
| `checks/` | our own checks |
| `signoff/` | sign-off configurations, their locked limits and the pending list |
| `doc/` | method, performance and the design review |
| `samples/` | the two sample libraries and their reports, as a build wrote them |

The method is described in `doc/method.md`, the measured budgets in `doc/performance.md`, and the review findings with their covering tests in `doc/design_review.rst`.
