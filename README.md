# Docafe

Docafe is a two-range charge-sensitive alpha front end for a radon monitor chip
on IHP SG13G2. A reverse-biased silicon PIN diode (10 pF, 1 nA) feeds a
folded-cascode charge preamplifier with a compensated continuous reset, a
pole-zero-cancelled CR-RC shaper built around a two-stage Miller gain stage,
and two continuous-time comparators. Range A covers 0 to 400 fC at 3.5 mV/fC
and range B 0 to 40 fC at 35 mV/fC, selected by the RANGE_B pin. Every block is a
SPICE subcircuit on sg13_hv MOS, rhigh and cap_cmim, sized from gm/ID tables
that `make gmid` sweeps in ngspice.

This release is the first cut of the transistor channel. The Verilog-A model,
the spectrum run, the event-counting logic and the drawn preamplifier core
are not built yet (signoff/pending).

## 1. Block diagram

The channel is built from six cells, which circuits/docafe.spice connects.

```
                       RANGE_B ─────────────┬──────────────────────┐
  detector ── IN ──┬──[ Cf units 2 / 20 x 0.1 pF ]──┐               │
  (10 pF, 1 nA)    ├──[ Mf units 2 / 20, leakage servo ]──┤ reset   │
                   │        gate line: replica, follower, 20 pF     │
                   └─(-)[ folded cascode ]─[ follower ]── PRE ──[ Cd || Mz ]──[ R1 ]──┬─(-)[ gain_ota ]──┬── OUT
      VREF ──[ 5 pF ]──(+)   preamp                                 shaper           │  (+) VREF        │
                                                                                     └──[ R2 || C2 ]────┤
                                                                     VTH_LO ──(-)[ comparator ]──(+)────┤── DISC_LO
                    bias: beta multiplier with start-up              VTH_HI ──(-)[ comparator ]──(+)────┘── DISC_HI
```

## 2. Results

The table gives the figures of the last whole sign-off run,
`signoff run signoff/docafe.toml` as `make check` runs it in CI, from the
schematic netlists with estimated wire loads. No figure comes from a model or an extracted layout yet. Where a
row runs at several corners or samples, the range over them is given.

| Row | Figure | Value | Corners | Limit | Status |
|---|---|---|---|---|---|
| main_typical | channel.errors | 0 | typical | 0 | met |
| main_corners | channel.errors | 0 | typical, slow, fast | 0 | met |
| gain_a | transfer.gain_mv_fc | 3.17 to 3.91 mV/fC (3.56 typical) | all | 2.8 to 4.2 | met |
| gain_ratio | ratio.gain_ratio | 9.50 to 9.65 | all, 10 samples each | 9.5 to 10.5 | met, no margin at fast |
| enc_b | noise.enc_e | 643 to 917 e- (772 at typical, 27 C) | all, -40 to 85 C | 1500 | met |
| linearity | transfer.inl_pct | 0.59 to 1.27 % FS (0.77 typical) | all | 1 | missed at slow |
| recovery_a | recovery.residual_a_pct | 0.010 to 0.16 % | all | 1 | met |
| recovery_b | recovery.residual_b_pct | 0.18 to 0.40 % | all | 1 | met |
| threshold_lo | threshold.error_lo_fc | -4.0 to 5.7 fC (mean +-3 sigma at each corner, from the bench logs) | all, 30 samples each | +-10 | within the limit, open (one run's log holds an aborted transient) |
| threshold_hi | threshold.error_hi_fc | -4.3 to 8.1 fC (mean +-3 sigma at each corner, from the bench logs) | all, 30 samples each | +-10 | within the limit, open (as threshold_lo) |
| power | power.power_mw | 2.41 mW | typical | 3.5 | met |
| preamp_open_loop | preamp_loop.open_loop_db | 73.6 to 74.9 dB | all | 70 | met |
| preamp_phase_margin | preamp_loop.pm_deg | 57.8 to 71.2 deg | all | 45 | met, servo loop not measured |
| gain_stage_phase_margin | gain_loop.pm_deg | 69.2 to 76.6 deg | all | 45 | met |
| bias_startup | startup.settle_us | 0 to 3.1 us | all | 50 | met |
| model_agreement, logic, flow | | not built | | | pending |

Sign-off counts one threshold sample as giving no value, because its log
holds an aborted first transient try (signoff/pending), so the two threshold
rows carry no figure from sign-off. Their values were worked out
from the error each of the 90 sample runs prints in the same run's logs, as
the mean +-3 sigma of each corner's 30 samples.

The spec checks of the whole sign-off run took 1390 s to 1539 s (23 to 26
minutes) on this machine's 8 cores in the last three clean-clone CI runs,
for 149 ngspice runs of which 90 are threshold samples, and the fault check
5 s more; the figures were the same in all three. The noise bench also prints the range B contributions in
electrons (doc/design_review.rst, R8). Unmet rows and unbuilt parts are
listed, with their best figures and reasons, in signoff/pending.

## 3. Set-up and use

Two commands do all set-up and checking.

| Command | What it does |
|---|---|
| `make channel` | the main job: the channel bench at the typical corner |
| `make check` | the tests: pytest on the gm/ID generator and on the measurements of the transfer, recovery, ratio, power, channel, preamp_loop and startup benches (run on stand-ins with known answers), then `signoff run` on every configuration in signoff/, and signoff/pending |

`make` builds the gm/ID tables into build/gmid. `.ci/run` installs pytest and
runs `make` and `make check`.

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under PDK_ROOT, GNU make, Python 3.11 or later (for tomllib) with pytest, and
`signoff`, the project's sign-off tool. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which is the one list of what is not met yet.

## 4. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (bias, preamp, reset, shaper, gain_ota, comparator) and the top level docafe.spice |
| benches/ | ngspice decks, one a sign-off bench, and the detector model |
| signoff/ | docafe.toml, the locked limits it includes, and pending |
| tools/ | gm/ID table generator and a deck runner for design work |
| tests/ | pytest tests, their cases (tests/cases/) and the planted fault |
| doc/ | design review table and notes on design failures |
