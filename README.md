# kiln-sigma

A continuous-time cascade 3-2 Gm-C sigma-delta modulator on the open SKY130 kit, rescaled to a
10 MHz band at a 120 MHz clock (OSR 6): a behavioural model of both stages and a
transistor-level input path (front-end Gm-C integrator, analog input pad, 2:1 mux) signed off
through layout, DRC, LVS and parasitic extraction. The specification is the user's brief
(`../shared/BRIEF.md`); every block holds its rows in `blocks/<block>/spec.yaml`.

## Two commands

On a fresh machine with the SKY130 kit at `$PDK_ROOT/sky130A` (`PDK=sky130A`):

```
make          # set-up, then the main job: layout, DRC, LVS, extraction, benches, spec table
make test     # set-up, the main job, then the test suite (what CI runs: .ci/run)
```

Set-up (`scripts/setup.sh`, a prerequisite of both) installs ngspice, Magic, Netgen and KLayout
from Debian's packages if one is missing, and makes `.venv` with the packages the project
imports (`requirements.txt`: numpy, scipy, pytest, spicelib, klayout, pyyaml; all are served
by PyPI, none was replaced). `make help` lists the other targets; `make coeffs` prints the loop
coefficients rescaled to 120 MHz.

`make` ends with the spec table of each block: each row's limit, the brief's figure beside it,
the value measured at every CI corner of `tests/fixtures/corners.yaml` on the schematic and on
the extracted netlist (`schematic/extracted`), and pass or fail; then the single list
`UNMET BINDING ROWS`. Before the first release (git tag) an unmet row does not fail the run; a
failed DRC, LVS, extraction or bench always does, with a report in
`build/<block>/<step>_fail.txt`. From the first tag on, an unmet binding row fails too.

A tool run that needs the kit and finds none (or an unknown `$PDK`) says `nokit`; the test
suite then fails unless given `--allow-nokit` (CI never gives it: the kit is on our machines).

## Layout of the project

| path | what |
|---|---|
| `kiln/` | shared Python: kit lookup (`kit`), corners, batch ngspice through spicelib (`ngspice`), device macros from Magic's generators (`devices`), design rules looked up in the kit's deck (`rules`), placement and routing (`layout`), DRC (`drc`), LVS and extraction (`lvs`, `pex`), exact RC reduction of extracted netlists (`pexreduce`), planted layout faults (`plants`), the flow (`flow`), spec checker (`spec`), coefficient rescaling (`coeffs`) |
| `blocks/gmc_int/` | front-end Gm-C integrator: `gmc_int.spice` (schematic netlist), `sizing.py` (hand analysis, printed beside the simulated figures by `make`), `bench.py` + `bench.yaml` (benches), `layout.py` (layout generator), `spec.yaml` |
| `data/coefficients.yaml` | Table I of the seed paper (loop coefficients at 240 MHz) |
| `tests/fixtures/` | files copied by `cp` from `../shared/inputs` (corner list, test tone) |
| `tests/cases/` | test inputs the project writes itself (malformed specs, coefficient files, LVS cases) |
| `build/` | everything generated (GDS, DRC reports, extracted netlists, run folders, logs): never committed |

Each step of `make` is one call of `python -m kiln.flow <step> <block>` and writes real files
under `build/<block>/` (`layout.json`, `drc.json`, `lvs.json`, `pex.json`,
`measure/<view>/<corner>.json`, `signoff.json`, `spec_report.txt`). ngspice runs one thread a
run, one run folder a job (`build/<block>/sim/<view>/<deck>_<corner>/`), as many runs at once as
the machine has cores (`KILN_JOBS` overrides).

## What the benches measure, and how

- **Bias tune.** gm is set by the tail reference current `itune`, swept over the tune range of
  `bench.yaml` (half to twice the typical tuned current: the range of the on-chip tune DAC to
  come); the first crossing of 852 uA/V is interpolated. Outside the range the tune parks at
  the nearest point and the gm row shows the miss, so a gross fault cannot be tuned away.
- **Held outputs.** Every deck holds the outputs at VOCM with ideal sources and reads the
  output current there: gm (1 MHz), DC gain = gm / gout (both at 1 Hz), input offset = output
  current at zero input / gm, input noise at 1 MHz (the current read by a bench-only CCVS).
- **HD3** at 0.3 V differential, 1 MHz: a transient with the coherent tone on the schematic;
  on the extracted netlist the quasi-static figure (DC sweep sampled on a sine), because its
  transient takes about ten minutes a corner. On the schematic the two agree within 3 dB
  at every CI corner (`tests/test_bench.py` holds it; measured 0.2 to 2.5 dB).
- **Offset sigma**: 40 fixed seeds (`setseed N; mc_source`, `tt_mm`) split over 4 ngspice runs.
- **Extraction** for the benches: Magic R and C on every net except the supplies (C only:
  each bench drives them from an ideal source), reduced exactly by `kiln.pexreduce` (series,
  parallel and star-mesh elimination; resistors under 0.5 ohm shorted), and LVS is run again
  on the reduced netlist, which is the one simulated.
- **Hand analysis** (`python -m blocks.gmc_int.sizing`): the degeneration resistor from the
  kit's model equation, each transistor's gm, gds and drain noise from a one-run
  characterisation at its branch current, and textbook formulas for the block figures.

