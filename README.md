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
                   │   leakage servo: NMOS pair, 16 pF Miller,   │        │
                   │   V-to-I sink on rhigh (300 nA at 85 C)     │        │
                   └─(-)[ folded cascode ]─[ follower ]── PRE ──[ Cd || Mz ]──[ R1 ]──┬─(-)[ gain_ota ]──┬── OUT
  VREF ──[ pseudo-R 0.6 GOhm, 12 pF ]──(+)  preamp              shaper               │  (+) VREF        │
          (shorted while SETTLE is high)                                             └──[ R2 || C2 ]────┤
                                                                     VTH_LO ──(-)[ comparator ]──(+)────┤── DISC_LO
        bias: PTAT beta multiplier with start-up                     VTH_HI ──(-)[ comparator ]──(+)────┘── DISC_HI
```

The drawn preamplifier core (`make layout`, snapshot by `make layout_png`):

![drawn preamplifier core](doc/preamp_layout.png)

## 2. Results

The table gives the figures of the clean-clone `.ci/run` of this landing
(`make check`, which runs `signoff run` on signoff/docafe.toml and
signoff/preamp.toml), read from its run logs and its report tables. Every
channel row simulates the transistors: the preamplifier core from its
extracted layout (Magic, capacitances only, fingers merged), and the bias,
reset, shaper, gain stage and comparators from their schematic netlists,
which are not drawn yet; `signoff` labels such rows "met on the schematic"
because of those five. No figure comes from a model. Where a row runs at
several corners or samples, the range over them is given.

| Row | Figure | Value | Corners | Limit | Status |
|---|---|---|---|---|---|
| main_typical | channel.errors | 0 | typical | 0 | met |
| main_corners | channel.errors | 0 (range B baseline -1.2 to -3.1 mV) with VREF at 0.9 V and 2 pF on OUT. The sequence's fixed VTH_HI has no margin at slow (doc/notes/crossings.rst, section 3), so VTH_HI is to be set from the chip's own range A gain | all | 0 | met |
| gain_a | transfer.gain_mv_fc | 3.15 to 3.82 mV/fC | all | 2.8 to 4.2 | met |
| gain_ratio | ratio.gain_ratio | 10.03 to 10.13 | all, 10 samples each | 9.5 to 10.5 | met |
| enc_b | noise.enc_e | 354 to 456 e- (408 at typical, 27 C) | all, -40 to 85 C | 1500 | met |
| enc_b_typical (stretch) | noise.enc_e | 408 e- | typical | 800 | met |
| linearity | transfer.inl_pct | 0.26 to 0.84 % FS | all | 1 | met |
| recovery_a | recovery.residual_a_pct | 0.0077 to 0.67 % | all | 1 | met |
| recovery_b | recovery.residual_b_pct | 0.047 to 0.69 % | all | 1 | met |
| recovery_a_samples | recovery.residual_a_pct | 0.0034 to 0.75 % | all, 10 samples each | 1 | met |
| recovery_b_samples | recovery.residual_b_pct | 0.038 to 0.76 % | all, 10 samples each | 1 | met |
| threshold_lo | threshold.error_lo_fc | -2.12 to 3.85 fC (mean +-3 sigma of each corner) | all, 30 samples each | +-10 | met |
| threshold_hi | threshold.error_hi_fc | -1.74 to 5.12 fC (mean +-3 sigma of each corner) | all, 30 samples each | +-10 | met |
| power | power.power_mw | 2.29 mW | typical | 3.5 | met |
| preamp_open_loop | preamp_loop.open_loop_db | 84.8 to 88.0 dB | all | 70 | met |
| preamp_phase_margin | preamp_loop.pm_deg | 67.5 to 74.2 deg (worst of both main loops and the servo; servo crossover 22 to 29 Hz at 1 nA) | all | 45 | met |
| gain_stage_phase_margin | gain_loop.pm_deg | 70.2 to 77.1 deg | all | 45 | met |
| bias_startup | startup.settle_us | 0.32 to 2.94 us | all | 50 | met |
| channel_startup | channel_startup.settle_ms | 15.0 to 20.4 ms (range A 15.0 at every corner; range B 15.0 to 20.4, slow the latest; each range a run of its own) | all, both ranges | 50 | met |
| supply_step | supply_step.false_pulses | 0 for steps of 0.3 V with 1 us edges, down and up within 2.7 to 3.6 V, VTH_LO at VREF + 50 mV (baseline excursion 5.0 to 6.1 mV in range A, 28.0 to 47.6 mV in range B). A 0.6 V step with 1 us edges fires DISC_LO in range B, and no bench runs it | all, both ranges | 0 | met |
| leakage (project row) | leakage.gain_change_pct | 0.015 to 0.035 % (300 nA against 1 nA; baseline within 5 uV, recovery at 10 us 0.61 to 0.62 % in range B; servo crossover 245 to 493 Hz, 79.0 to 80.2 deg) | tt, ss, ff at 85 C and 2.7 V | 1 | met |
| drawn_gain_ratio | preamp_ratio.gain_ratio | 9.70 to 9.76 | all, 10 samples each | 9.5 to 10.5 | met (signoff/preamp.toml: DRC, LVS and extraction pass, area 0.134 mm2) |
| model_agreement, logic, flow | | not built | | | pending |

Every row of the channel that is built is met at every corner, and no
operating point of the run was lost, with ngspice's transient fallback
deselected. docafe ends SIGNOFF OPEN, because the rows of the model, the
logic and the flow are not built (signoff/pending); preamp ends SIGNOFF
PASS.

The clean-clone `.ci/run` (with an empty HOME, under bash's `time`, on this
machine's 8 cores) took 19 minutes 39 seconds of wall time and 146.0
CPU-minutes (145.0 user, 1.0 system), within the 150 CPU-minutes that a
2-core machine allows in CI's 120 minutes; it was not run on 2 cores. A
second clean-clone run, after this README and the noise_hot target were
edited, printed the same figures to the last digit in 19 minutes 48
seconds and 142.1 CPU-minutes (141.1 user, 1.0 system). The same run
before the solver change below took 24.6 minutes and 179.4 CPU-minutes.
The latest clean-clone run, of the same circuits, benches and options on an
8-core machine with a 2.00 GHz Xeon, printed the same row figures but took
25 minutes 59 seconds and 189.8 CPU-minutes (188.5 user, 1.3 system),
over the 150, with each bench's runs 14 to 81 % longer than in the table
below. The margin depends on the host, and CI time stays in
signoff/pending.
The table gives, for each bench of the first run, the number of runs and
the sum of their run times, from the times of each run's deck and log.

| Configuration | Bench | Runs | Sum of run times |
|---|---|---|---|
| docafe | threshold | 90 | 54.1 min |
| docafe | recovery | 33 | 33.9 min |
| docafe | channel_startup | 6 | 12.4 min |
| preamp | preamp_ratio | 30 | 11.0 min |
| docafe | ratio | 30 | 10.0 min |
| docafe | noise | 10 | 7.7 min |
| docafe | supply_step | 3 | 4.4 min |
| docafe | channel | 3 | 3.4 min |
| docafe | leakage | 3 | 3.2 min |
| docafe | preamp_loop | 3 | 2.7 min |
| docafe | transfer | 3 | 2.0 min |
| docafe | power, startup, gain_loop | 7 | 0.6 min |

The sums (145.4 minutes) are wall times of single-thread runs that shared
the 8 cores, so they only approximate each bench's CPU time; the build
(gm/ID tables, the drawn core and its extraction), pytest and the core's
DRC, LVS and extraction take the rest. The
threshold bench finds both firing charges in one transient from one
operating point, stopped and resumed between passes 5 ms apart
(doc/notes/threshold_search.rst). The operating point was still the
larger part of most runs; the [spice] options now give each gmin step at
most 500 Newton iterations instead of 1000, which finds every one of 384
points over 64 seeds, both ranges and three corners in about half the
iterations (doc/notes/comparator_op.rst, section 13).

The crossings of process, supply and passives (doc/notes/crossings.rst),
the design review with its figures (doc/design_review.rst) and the notes on
each design failure (doc/notes/) come from single runs; each names its
source. The notes on overload and dead time (doc/notes/overload.rst) and on
the ratio at PRE and at OUT (doc/notes/gain_ratio.rst) were run on the
netlists that stood when they were written, before the leakage servo and
the reset's gate buffer took their present form.

## 3. Set-up and use

Two commands do all set-up and checking.

| Command | What it does |
|---|---|
| `make channel` | the main job: the channel bench at the typical corner, on the extracted preamplifier core |
| `make check` | the tests: pytest on the gm/ID generator, on the layout rule script and on the measurements of every bench (run on stand-ins with known answers), the layout rule check of the drawn core, then `signoff run` on every configuration in signoff/, and signoff/pending |

`make` builds the gm/ID tables into build/gmid, the drawn preamplifier
core into build/gds/preamp.gds (no GDS is committed) and its extracted
netlist with merged fingers into build/extracted (`signoff extract` and
tools/merge_fingers.py), which the channel's benches simulate. `make layout_png`
redraws doc/preamp_layout.png. `.ci/run` installs pytest and gdstk and runs
`make` and `make check`.

The table lists the design runs that stay outside CI, each recorded in a
note.

| Command | What it does | Note |
|---|---|---|
| `make overload` | dead time after 100 and 400 fC in range B, full-scale rate in range A, at the three corners | doc/notes/overload.rst |
| `make opseeds` | the channel's operating point in both ranges over 64 mismatch seeds a corner, with ngspice's transient fallback off | doc/notes/comparator_op.rst |
| `make noise_hot` | range B ENC at 85 C with 150 nA of detector leakage, from .noise | doc/notes/leakage.rst, section 6 |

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
| tools/ | gm/ID table generator, the layout rule script (LU.b, wide-metal spacing), the threshold bench's event writer, the finger merger, the operating-point counter and a deck runner for design work |
| tests/ | pytest tests, their cases (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review table, notes on design failures, crossings and the layout, and the layout snapshot |
