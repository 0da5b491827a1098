# Docafe

Docafe is a two-range charge-sensitive alpha front end for a radon monitor chip
on IHP SG13G2. A reverse-biased silicon PIN diode (10 pF, 1 nA) feeds a
folded-cascode charge preamplifier with a compensated continuous reset, a
pole-zero-cancelled CR-RC shaper built around a two-stage Miller gain stage,
and two continuous-time comparators. Range A covers 0 to 400 fC at 3.5 mV/fC
and range B 0 to 40 fC at 35 mV/fC, selected by the RANGE_B pin. Every block is
hand-written SPICE on sg13_hv MOS, rhigh and cap_cmim, sized from gm/ID tables
that `make gmid` sweeps in ngspice. The regular unit arrays of the shaper and
the VREF filter were typed out by a short loop when the files were written.

## 1. Block diagram

```
                      RANGE_B ──────────────┬─────────────────────┐
  detector ── IN ──┬──[ Cf units 2 / 20 x 0.1 pF ]──┐             │
  (10 pF, 1 nA)    ├──[ Mf units 2 / 20, servo    ]──┤ reset       │
                   └─(-)[ folded cascode ]─[ follower ]── PRE ──[ Cd || Mz ]──[ R1 ]──┬─(-)[ gain_ota ]──┬── OUT
      VREF ──[ 2 GOhm, 5 pF ]─(+)   preamp                        shaper             │  (+) VREF        │
                                                                                     └──[ R2 || C2 ]────┤
                                                                       VTH_LO ──(-)[ comparator ]──(+)──┤── DISC_LO
                     bias: beta multiplier with start-up              VTH_HI ──(-)[ comparator ]──(+)──┘── DISC_HI
```

## 2. Results

The table gives every figure that the last whole sign-off run printed, from
the schematic netlists (`signoff run signoff/docafe.toml`). No figure comes
from a model or an extracted layout yet. Rows of the whole channel print no
figure, because ngspice finds no operating point for it (doc/notes/operating_point.rst).

RESULTS_TABLE

The whole sign-off run took RUN_TIME on this machine's 8 cores.

## 3. Set-up and use

Two commands do all set-up and checking.

| Command | What it does |
|---|---|
| `make channel` | the main job: the channel bench at the typical corner |
| `make check` | the tests: pytest on the project's Python, then `signoff run` on every configuration in signoff/, and signoff/pending |

`make` builds the gm/ID tables into build/gmid. `.ci/run` installs pytest and
runs `make` and `make check`.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under PDK_ROOT, GNU make, Python 3 with pytest, and `signoff`, the project's
sign-off tool. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which is the one list of what is not met yet.

## 4. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (bias, preamp, reset, shaper, gain_ota, comparator) and the top level docafe.spice |
| benches/ | ngspice decks, one a sign-off bench, and the detector model |
| signoff/ | docafe.toml, the locked limits it includes, and pending |
| tools/ | gm/ID table generator and a deck runner for design work |
| tests/ | pytest tests and the planted faults |
| doc/ | design review table and notes on design failures |
