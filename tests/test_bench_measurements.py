# =============================================================================
# test_bench_measurements.py    known-answer runs of the benches' measurements
# =============================================================================
# Each test runs a sign-off bench from benches/ in ngspice with the channel
# replaced by the stand-in of tests/cases/standin_docafe.spice, whose OUT is a
# known waveform from tests/cases/bench_measurements.toml, and compares what
# the bench prints with the answer worked out here. Only the transfer, recovery,
# ratio, power, channel, preamp_loop and startup benches are covered so
# far.
import os
import re
import shutil
import statistics
import subprocess
import tomllib

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
CHARGES_FC = [20, 65, 110, 155, 200, 245, 290, 335, 380]
BASE_V = 0.9

with open(os.path.join(CASES, "bench_measurements.toml"), "rb") as handle:
    CASE = tomllib.load(handle)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g}u {v:.9g}" for t, v in points) + ")"


def transfer_wave(peaks_mv):
    # one flat-topped pulse per event, inside the bench's 8 us window
    points = [(0.0, BASE_V)]
    for k, peak in enumerate(peaks_mv):
        t0 = 10.0 + 50.0 * k
        top = BASE_V + peak / 1000
        points += [(t0 + 1, BASE_V), (t0 + 2, top), (t0 + 3, top), (t0 + 5, BASE_V)]
    return pwl(points)


def recovery_wave(peak_mv, bumps):
    # the pulse at 5 us, then 4 us wide triangular bumps
    top = BASE_V + peak_mv / 1000
    points = [(0.0, BASE_V), (6.0, BASE_V), (7.0, top), (8.0, top), (10.0, BASE_V)]
    for t, height in bumps:
        points += [(t - 2, BASE_V), (t, BASE_V + height / 1000), (t + 2, BASE_V)]
    return pwl(points)


def run_bench(tmp_path, bench, wave_a, wave_b, supply_ma=0.0, disc_lo=None, disc_hi=None,
              standin="standin_docafe.spice", params=None, kit=False):
    """Runs benches/BENCH.spice on the stand-in; returns (exit code, figures)."""
    assert shutil.which("ngspice"), "ngspice is missing"
    text = open(os.path.join(ROOT, "benches", bench + ".spice")).read()
    lines = text.splitlines()
    deck = [lines[0], ".param vdd=3.3"]
    deck += [f".param {key}={value}" for key, value in (params or {}).items()]
    if kit:
        # the bench's own loads are kit devices
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
        deck.append(".lib " + os.path.join(models, "models", "cornerMOShv.lib") + " mos_tt")
        deck.append(".include " + os.path.join(CASES, standin))
    else:
        assert ".include circuits/docafe.spice" in lines, "bench no longer includes the channel"
    for line in lines[1:]:
        if line == ".include circuits/docafe.spice":
            deck.append(".include " + os.path.join(CASES, standin))
            deck.append("Vwa wave_a 0 " + wave_a)
            deck.append("Vwb wave_b 0 " + wave_b)
            deck.append(f"Vsup supply_ma 0 {supply_ma}")
            deck.append("Vwl wave_lo 0 " + (disc_lo or "0"))
            deck.append("Vwh wave_hi 0 " + (disc_hi or "0"))
        elif line.startswith(".include benches/"):
            deck.append(".include " + os.path.join(ROOT, line.split()[1]))
        else:
            deck.append(line)
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    init = "set num_threads=1\n"
    if kit:
        init = open(os.path.join(models, ".spiceinit")).read() + init
    (tmp_path / ".spiceinit").write_text(init)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return done.returncode, figures


def least_squares(peaks_mv):
    fit = statistics.linear_regression(CHARGES_FC, peaks_mv)
    worst = max(abs(p - fit.intercept - fit.slope * q) for q, p in zip(CHARGES_FC, peaks_mv))
    return fit.slope, 100 * worst / (fit.slope * 400)


@pytest.mark.parametrize("name", ["transfer_compressive", "transfer_worst_high",
                                  "transfer_worst_low"])
def test_transfer_gain_and_linearity(tmp_path, name):
    peaks = CASE[name]["peaks_a_mv"]
    code, got = run_bench(tmp_path, "transfer", transfer_wave(peaks), pwl([(0, BASE_V)]))
    gain, inl = least_squares(peaks)
    assert code == 0
    assert got["gain_mv_fc"] == pytest.approx(gain, rel=1e-3)
    assert got["inl_pct"] == pytest.approx(inl, rel=1e-2)


def test_transfer_known_figures(tmp_path):
    # 3.5 mV/fC less 0.001 q^2: slope 3.1 mV/fC, INL 1.52 % of 400 fC
    peaks = CASE["transfer_compressive"]["peaks_a_mv"]
    code, got = run_bench(tmp_path, "transfer", transfer_wave(peaks), pwl([(0, BASE_V)]))
    assert code == 0
    assert got["gain_mv_fc"] == pytest.approx(3.1, rel=1e-3)
    assert got["inl_pct"] == pytest.approx(1.524, rel=1e-2)


def test_transfer_inverted_output_gives_no_gain(tmp_path):
    peaks = CASE["transfer_inverted"]["peaks_a_mv"]
    code, got = run_bench(tmp_path, "transfer", transfer_wave(peaks), pwl([(0, BASE_V)]))
    gain = got.get("gain_mv_fc")
    assert code != 0 or not isinstance(gain, float) or abs(gain) < 0.1


def test_recovery_worst_deviation_each_sign(tmp_path):
    case = CASE["recovery_tails"]
    code, got = run_bench(tmp_path, "recovery",
                          recovery_wave(case["peak_a_mv"], case["bumps_a"]),
                          recovery_wave(case["peak_b_mv"], case["bumps_b"]))
    assert code == 0
    assert got["residual_a_pct"] == pytest.approx(case["residual_a_pct"], rel=2e-2)
    assert got["residual_b_pct"] == pytest.approx(case["residual_b_pct"], rel=2e-2)


def test_recovery_without_pulse_fails(tmp_path):
    case = CASE["recovery_flat"]
    code, got = run_bench(tmp_path, "recovery",
                          recovery_wave(case["peak_a_mv"], case["bumps_a"]),
                          recovery_wave(case["peak_b_mv"], case["bumps_b"]))
    residual = got.get("residual_a_pct")
    assert code != 0 or not isinstance(residual, float) or residual > 1e3


def test_ratio_known_answer(tmp_path):
    case = CASE["ratio_known"]
    code, got = run_bench(tmp_path, "ratio", recovery_wave(case["peak_a_mv"], []),
                          recovery_wave(case["peak_b_mv"], []))
    assert code == 0
    assert got["gain_ratio"] == pytest.approx(case["gain_ratio"], rel=1e-3)


def test_ratio_without_range_b_pulse(tmp_path):
    case = CASE["ratio_no_range_b"]
    code, got = run_bench(tmp_path, "ratio", recovery_wave(case["peak_a_mv"], []),
                          recovery_wave(case["peak_b_mv"], []))
    ratio = got.get("gain_ratio")
    assert code != 0 or not isinstance(ratio, float) or not 9.5 <= ratio <= 10.5


def test_power_known_answer(tmp_path):
    case = CASE["power_known"]
    flat = pwl([(0, BASE_V)])
    code, got = run_bench(tmp_path, "power", flat, flat, supply_ma=case["supply_ma"])
    assert code == 0
    assert got["power_mw"] == pytest.approx(case["power_mw"], rel=1e-3)


def test_power_without_supply_current_fails(tmp_path):
    case = CASE["power_no_current"]
    flat = pwl([(0, BASE_V)])
    code, got = run_bench(tmp_path, "power", flat, flat, supply_ma=case["supply_ma"])
    assert code != 0 and "power_mw" not in got


def disc_wave(pulse_starts_us):
    # 1 us comparator pulses at VDD
    points = [(0.0, 0.0)]
    for t in sorted(pulse_starts_us):
        points += [(t, 0.0), (t + 0.01, 3.3), (t + 1.0, 3.3), (t + 1.01, 0.0)]
    return pwl(points)


@pytest.mark.parametrize("name", ["channel_correct", "channel_missing_hi",
                                  "channel_extra_in_blanking", "channel_extra_outside",
                                  "channel_double_lo"])
def test_channel_decision_errors(tmp_path, name):
    case = CASE[name]
    flat = pwl([(0, BASE_V)])
    code, got = run_bench(tmp_path, "channel", flat, flat,
                          disc_lo=disc_wave(case["lo_us"]), disc_hi=disc_wave(case["hi_us"]))
    assert code == 0
    assert got["errors"] == case["errors"]


def loop_params(case):
    return {"standin_a0": 10 ** (case["open_loop_db"] / 20), "standin_p1": case["p1_hz"],
            "standin_p2a": case["p2a_hz"], "standin_p2b": case["p2b_hz"]}


@pytest.mark.parametrize("name", ["loop_range_a_worse", "loop_range_b_worse"])
def test_preamp_loop_worst_margin(tmp_path, name):
    case = CASE[name]
    flat = pwl([(0, BASE_V)])
    code, got = run_bench(tmp_path, "preamp_loop", flat, flat,
                          standin="standin_docafe_loop.spice", params=loop_params(case))
    assert code == 0
    assert got["open_loop_db"] == pytest.approx(case["open_loop_db"], abs=0.05)
    assert got["pm_deg"] == pytest.approx(case["pm_deg"], abs=0.5)


def test_preamp_loop_without_gain_fails(tmp_path):
    case = CASE["loop_no_gain"]
    flat = pwl([(0, BASE_V)])
    code, got = run_bench(tmp_path, "preamp_loop", flat, flat,
                          standin="standin_docafe_loop.spice", params=loop_params(case))
    assert code != 0 and "pm_deg" not in got


@pytest.mark.parametrize("name", ["startup_slow_ramp_worse", "startup_fast_ramp_worse"])
def test_startup_worst_settling(tmp_path, name):
    case = CASE[name]
    params = {"standin_tau_fast": case["tau_fast_s"], "standin_tau_slow": case["tau_slow_s"]}
    code, got = run_bench(tmp_path, "startup", "0", "0", standin="standin_bias.spice",
                          params=params, kit=True)
    assert code == 0
    # the bench reports the last time point outside 2 %, so its figure is
    # short of the true settling by up to one 0.2 us step
    assert case["settle_us"] - 0.21 <= got["settle_us"] <= case["settle_us"] + 0.01


def test_startup_without_bias_current_fails(tmp_path):
    case = CASE["startup_never_starts"]
    params = {"standin_tau_fast": case["tau_fast_s"], "standin_tau_slow": case["tau_slow_s"]}
    code, got = run_bench(tmp_path, "startup", "0", "0", standin="standin_bias.spice",
                          params=params, kit=True)
    assert code != 0 and "settle_us" not in got
