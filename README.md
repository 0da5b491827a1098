# Docafe

Docafe is a two-range charge-sensitive alpha front end for a radon monitor chip
on IHP SG13G2. A reverse-biased silicon PIN diode (10 pF, 1 nA) feeds a
folded-cascode charge preamplifier with a compensated continuous reset and a
leakage servo, a pole-zero-cancelled CR-RC shaper built around a two-stage
Miller gain stage, and two continuous-time comparators, all fed by a PTAT
bias. Range A covers 0 to 400 fC at 3.5 mV/fC and range B 0 to 40 fC at
35 mV/fC, selected by the RANGE_B pin; the SETTLE pin speeds up the servo and
shorts the VREF filter after power-up and range changes. Every block is a
SPICE subcircuit on sg13_hv MOS, rhigh and cap_cmim, sized from gm/ID tables
that `make gmid` sweeps in ngspice. The preamplifier core is drawn
(layout/preamp.py), and every channel row runs on its extracted netlist.

The Verilog-A model, the spectrum run, the event-counting logic and the
datasheet are not built yet (signoff/pending).

## 1. Block diagram

The channel is built from six cells, which circuits/docafe.spice connects.

```
                        RANGE_B, SETTLE ────────┬─────────────────────────┐
  detector ── IN ──┬──[ Cf units 2 / 20 x 0.1 pF, drawn array ]──┐        │
  (10 pF, 1 nA)    ├──[ Mf units 2 / 20, wells on VREF ]─────────┤ reset  │
                   │   gate line: replica, follower, 20 pF       │        │
                   │   leakage servo: NMOS pair, 5 pF, sink      │        │
                   └─(-)[ folded cascode ]─[ follower ]── PRE ──[ Cd || Mz ]──[ R1 ]──┬─(-)[ gain_ota ]──┬── OUT
  VREF ──[ pseudo-R 0.6 GOhm, 12 pF ]──(+)  preamp              shaper               │  (+) VREF        │
          (shorted while SETTLE is high)                                             └──[ R2 || C2 ]────┤
                                                                     VTH_LO ──(-)[ comparator ]──(+)────┤── DISC_LO
        bias: PTAT beta multiplier with start-up                     VTH_HI ──(-)[ comparator ]──(+)────┘── DISC_HI
```

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

Two commands do all set-up and checking.

| Command | What it does |
|---|---|
| `make channel` | the main job: the channel bench at the typical corner, on the extracted preamplifier core |
| `make check` | the tests: pytest on the gm/ID generator, on the layout rule script and on the measurements of every bench (run on stand-ins with known answers), the layout rule check of the drawn core, then `signoff run` on every configuration in signoff/, and signoff/pending |

`make` builds the gm/ID tables into build/gmid and the drawn preamplifier
core into build/gds/preamp.gds (no GDS is committed). `make layout_png`
redraws doc/preamp_layout.png. `.ci/run` installs pytest and gdstk and runs
`make` and `make check`.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under PDK_ROOT with its KLayout PCells, KLayout's Python module, GNU make,
Python 3.11 or later (for tomllib) with pytest and gdstk, and `signoff`, the
project's sign-off tool. The last line of a sign-off run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which is the one list of what is not met
yet.

## 4. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (bias, preamp, reset, shaper, gain_ota, comparator) and the top level docafe.spice |
| benches/ | ngspice decks, one a sign-off bench, and the detector model |
| layout/ | the preamplifier core's gdstk script, its PCell maker and the snapshot script |
| signoff/ | docafe.toml (the channel), preamp.toml (the drawn core), the locked limits they include, and pending |
| tools/ | gm/ID table generator, the layout rule script (LU.b, wide-metal spacing) and a deck runner for design work |
| tests/ | pytest tests, their cases (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review table, notes on design failures, crossings and the layout, and the layout snapshot |
