# =============================================================================
# test_bench_measurements.py    known-answer runs of the benches' measurements
# =============================================================================
# Each test runs a sign-off bench from benches/ in ngspice with the channel
# or block replaced by a stand-in of tests/cases/ (standin_docafe.spice and
# the others that doc/notes/bench_measurements.rst lists), whose outputs are
# known waveforms or transfers set from tests/cases/bench_measurements.toml,
# and compares what the bench prints with the answer worked out here. Every
# bench in benches/ has a case.
import cmath
import math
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


def run_bench(tmp_path, bench, wave_a="0", wave_b="0", supply_ma=0.0, disc_lo=None, disc_hi=None,
              disc_lo_b=None, disc_hi_b=None, standin="standin_docafe.spice", params=None,
              kit=False, temp=None, cells=None):
    """Runs benches/BENCH.spice on a stand-in; returns (exit code, figures, output).

    The stand-in takes the place of circuits/docafe.spice, or defines the
    cells of a block bench that includes nothing; cells, a stand-in file,
    takes the place of every other circuits/ file that the bench includes. With kit, the kit's typical
    models are loaded for the stand-in's or the bench's own kit devices."""
    assert shutil.which("ngspice"), "ngspice is missing"
    text = open(os.path.join(ROOT, "benches", bench + ".spice")).read()
    lines = text.splitlines()
    deck = [lines[0], ".param vdd=3.3"]
    deck += [f".param {key}={value}" for key, value in (params or {}).items()]
    if temp is not None:
        deck.append(f".temp {temp}")
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    if kit:
        deck.append(".lib " + os.path.join(models, "models", "cornerMOShv.lib") + " mos_tt")
        deck.append(".lib " + os.path.join(models, "models", "cornerRES.lib") + " res_typ")
        deck.append(".lib " + os.path.join(models, "models", "cornerCAP.lib") + " cap_typ")
    waves = ["Vwa wave_a 0 " + wave_a, "Vwb wave_b 0 " + wave_b, f"Vsup supply_ma 0 {supply_ma}",
             "Vwl wave_lo 0 " + (disc_lo or "0"), "Vwh wave_hi 0 " + (disc_hi or "0"),
             "Vwlb wave_lo_b 0 " + (disc_lo_b or disc_lo or "0"),
             "Vwhb wave_hi_b 0 " + (disc_hi_b or disc_hi or "0")]
    if ".include circuits/docafe.spice" not in lines:
        deck.append(".include " + os.path.join(CASES, standin))
    for line in lines[1:]:
        if line == ".include circuits/docafe.spice":
            deck.append(".include " + os.path.join(CASES, standin))
            deck += waves
        elif line.startswith(".include circuits/"):
            assert cells, "the bench includes " + line.split()[1] + " and the test gives no stand-in"
            if not any(".include " + os.path.join(CASES, cells) == kept for kept in deck):
                deck.append(".include " + os.path.join(CASES, cells))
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
                          capture_output=True, text=True, timeout=600)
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
                                  "channel_double_lo", "channel_extra_after_blanking"])
def test_channel_decision_errors(tmp_path, name):
    case = CASE[name]
    flat = pwl([(0, BASE_V)])
    range_b = pwl([(0, BASE_V + case["baseline_b_mv"] / 1000)])
    code, got = run_bench(tmp_path, "channel", flat, range_b,
                          disc_lo=disc_wave(case["lo_us"]), disc_hi=disc_wave(case["hi_us"]))
    assert code == 0
    assert got["errors"] == case["errors"]
    assert got["baseline_b_mv"] == pytest.approx(case["baseline_b_mv"], abs=0.01)


def loop_params(case, servo=None):
    servo = servo or CASE["servo_plain"]
    return {"standin_a0": 10 ** (case["open_loop_db"] / 20), "standin_p1": case["p1_hz"],
            "standin_p2a": case["p2a_hz"], "standin_p2b": case["p2b_hz"],
            "standin_rf": servo["rf"], "standin_gs": servo["gs"], "standin_cs": servo["cs"],
            "standin_pole_hz": servo["pole_hz"]}


@pytest.mark.parametrize("name", ["loop_range_a_worse", "loop_range_b_worse"])
def test_preamp_loop_worst_margin(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "preamp_loop", standin="standin_docafe_loop.spice",
                          params=loop_params(case), kit=True)
    assert code == 0
    assert got["open_loop_db"] == pytest.approx(case["open_loop_db"], abs=0.05)
    assert got["pm_deg"] == pytest.approx(case["pm_deg"], abs=0.5)


def test_preamp_loop_without_gain_fails(tmp_path):
    case = CASE["loop_no_gain"]
    code, got = run_bench(tmp_path, "preamp_loop", standin="standin_docafe_loop.spice",
                          params=loop_params(case), kit=True)
    assert code != 0 and "pm_deg" not in got


SINK_LINES = ("XRSK", "XMSK", "XMSL", "XMSO")


def sink_gm_eff(tmp_path, current=1e-9):
    """Transconductance of the loop stand-in's sink at CURRENT, from a DC
    sweep of its gate with IN at VREF. The sink's lines are read from the
    stand-in itself; a lower gate draws more current."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    lines = open(os.path.join(CASES, "standin_docafe_loop.spice")).read().splitlines()
    sink = [line for line in lines if line.split()[:1] and line.split()[0] in SINK_LINES]
    assert len(sink) == len(SINK_LINES), "the loop stand-in's sink is not complete"
    work = tmp_path / "sink"
    work.mkdir()
    (work / "sink.sp").write_text("\n".join([
        "sink transconductance",
        ".lib " + os.path.join(models, "models", "cornerMOShv.lib") + " mos_tt",
        ".lib " + os.path.join(models, "models", "cornerRES.lib") + " res_typ",
        "Vdd vdd 0 3.3",
        "Vd in 0 0.9",
        "Vg sint 0 3.3"] + sink + [
        ".control",
        "dc vg 3.3 0.5 -0.5m",
        "wrdata sink.txt -i(vd)",
        ".endc",
        ".end", ""]))
    (work / ".spiceinit").write_text(open(os.path.join(models, ".spiceinit")).read())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    subprocess.run(["ngspice", "-b", "sink.sp"], cwd=work, env=env, capture_output=True, timeout=300)
    rows = [line.split() for line in (work / "sink.txt").read_text().splitlines() if line.strip()]
    gate = [float(row[0]) for row in rows]
    drain = [float(row[1]) for row in rows]
    k = next(i for i, value in enumerate(drain) if value >= current)
    return abs((drain[k + 1] - drain[k - 1]) / (gate[k + 1] - gate[k - 1]))


def servo_expected(servo, gm_eff):
    """Crossover and margin of Rf Gs gm_eff Rb / ((1 + s Rb Cs)(1 + s / wp)(1 + s Rf Cf)),
    with no pole wp or Cf where the case has none."""
    pole = 2 * math.pi * servo.get("pole_hz", 1e30)

    def loop(f):
        s = 2j * math.pi * f
        return (servo["rf"] * servo["gs"] * gm_eff * 1e13
                / ((1 + s * 1e13 * servo["cs"]) * (1 + s / pole) * (1 + s * servo["rf"] * servo.get("cf", 0))))
    low, high = 1e-3, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))


@pytest.mark.parametrize("name", ["servo_plain", "servo_worst"])
def test_preamp_loop_servo(tmp_path, name):
    servo = CASE[name]
    main = CASE["loop_range_a_worse"]
    code, got = run_bench(tmp_path, "preamp_loop", standin="standin_docafe_loop.spice",
                          params=loop_params(main, servo), kit=True)
    crossover, margin = servo_expected(servo, sink_gm_eff(tmp_path))
    assert code == 0
    assert got["servo_crossover_hz"] == pytest.approx(crossover, rel=0.03)
    assert got["servo_pm_deg"] == pytest.approx(margin, abs=1.5)
    assert got["pm_deg"] == pytest.approx(min(margin, main["pm_deg"]), abs=1.5)


def test_preamp_loop_without_servo_fails(tmp_path):
    code, got = run_bench(tmp_path, "preamp_loop", standin="standin_docafe_loop.spice",
                          params=loop_params(CASE["loop_range_a_worse"], CASE["servo_missing"]),
                          kit=True)
    assert code != 0 and "pm_deg" not in got and "servo_crossover_hz" not in got


def leakage_params(case):
    return {"standin_rf": case["rf"], "standin_cf": case["cf"], "standin_gs": case["gs"],
            "standin_cs": case["cs"], "standin_slope_a": case["slope_a"],
            "standin_slope_b": case["slope_b"], "standin_base": case["base"]}


def leakage_run(tmp_path, case):
    return run_bench(tmp_path, "leakage", recovery_wave(case["peak_a_mv"], case["bumps_a"]),
                     recovery_wave(case["peak_b_mv"], case["bumps_b"]),
                     standin="standin_docafe_leakage.spice", params=leakage_params(case), kit=True)


@pytest.mark.parametrize("name", ["leakage_a_worse", "leakage_b_worse"])
def test_leakage_known_answer(tmp_path, name):
    case = CASE[name]
    code, got = leakage_run(tmp_path, case)
    # the servo holds the sink's DC current on the detector's leakage
    change_a = 100 * ((1 + case["slope_a"] * 3e-7) / (1 + case["slope_a"] * 1e-9) - 1)
    change_b = 100 * ((1 + case["slope_b"] * 3e-7) / (1 + case["slope_b"] * 1e-9) - 1)
    residual_a = 100 * max(abs(height) for _, height in case["bumps_a"]) / case["peak_a_mv"]
    residual_b = 100 * max(abs(height) for _, height in case["bumps_b"]) / case["peak_b_mv"]
    crossover, margin = servo_expected(case, sink_gm_eff(tmp_path, 3e-7))
    assert code == 0
    assert got["gain_change_a_pct"] == pytest.approx(change_a, abs=0.01)
    assert got["gain_change_b_pct"] == pytest.approx(change_b, abs=0.01)
    assert got["gain_change_pct"] == pytest.approx(max(abs(change_a), abs(change_b)), abs=0.01)
    assert got["baseline_shift_a_mv"] == pytest.approx(1e3 * case["base"] * 299e-9, abs=0.01)
    assert got["baseline_shift_b_mv"] == pytest.approx(1e3 * case["base"] * 299e-9, abs=0.01)
    for leakage in ("_1na", ""):
        assert got[f"recovery_a{leakage}_pct"] == pytest.approx(residual_a, rel=2e-2)
        assert got[f"recovery_b{leakage}_pct"] == pytest.approx(residual_b, rel=2e-2)
    assert got["servo_crossover_hz"] == pytest.approx(crossover, rel=0.03)
    assert got["servo_pm_deg"] == pytest.approx(margin, abs=1.5)


def test_leakage_without_range_b_pulse_fails(tmp_path):
    code, got = leakage_run(tmp_path, CASE["leakage_no_range_b_pulse"])
    assert code != 0 and "gain_change_pct" not in got


def startup_params(case):
    return {"standin_tau_fast": case["tau_fast_s"], "standin_tau_slow": case["tau_slow_s"],
            "standin_ptat_scale": case["ptat_scale"]}


@pytest.mark.parametrize("name", ["startup_slow_ramp_worse", "startup_fast_ramp_worse",
                                  "startup_ptat_worse"])
def test_startup_worst_settling(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "startup", standin="standin_bias.spice",
                          params=startup_params(case), kit=True)
    assert code == 0
    # the bench reports the last time point outside 2 %, so its figure is
    # short of the true settling by up to one 0.2 us step
    assert case["settle_us"] - 0.21 <= got["settle_us"] <= case["settle_us"] + 0.01


@pytest.mark.parametrize("name", ["startup_never_starts", "startup_ptat_never_starts"])
def test_startup_without_bias_current_fails(tmp_path, name):
    code, got = run_bench(tmp_path, "startup", standin="standin_bias.spice",
                          params=startup_params(CASE[name]), kit=True)
    assert code != 0 and "settle_us" not in got


def startup_wave(back_ms):
    # OUT 50 mV off its operating point at 1 ms, back in a straight line
    return pwl([(0.0, BASE_V), (1000.0, BASE_V + 0.05), (back_ms * 1000, BASE_V)])


@pytest.mark.parametrize("name", ["startup_channel_b_later", "startup_channel_a_later"])
@pytest.mark.parametrize("select", [0, 1])
def test_channel_startup_each_range(tmp_path, name, select):
    case = CASE[name]
    code, got = run_bench(tmp_path, "channel_startup", startup_wave(case["back_a_ms"]),
                          startup_wave(case["back_b_ms"]), params={"range_select": select})
    expected = case["settle_b_ms"] if select else case["settle_a_ms"]
    assert code == 0
    assert got["range_b_run"] == select
    # the figure is the first sample back inside 2 mV, at most one 10 us step late
    assert expected - 0.005 <= got["settle_ms"] <= expected + 0.02


def test_channel_startup_never_settles_fails(tmp_path):
    case = CASE["startup_channel_stuck"]
    code, got = run_bench(tmp_path, "channel_startup", startup_wave(case["back_a_ms"]),
                          startup_wave(case["back_b_ms"]), params={"range_select": 1})
    assert code != 0 and "settle_ms" not in got
    code, got = run_bench(tmp_path, "channel_startup", startup_wave(case["back_a_ms"]),
                          startup_wave(case["back_b_ms"]), params={"range_select": 0})
    assert code == 0
    assert case["settle_a_ms"] - 0.005 <= got["settle_ms"] <= case["settle_a_ms"] + 0.02


def test_channel_startup_without_range_fails(tmp_path):
    case = CASE["startup_channel_b_later"]
    code, got = run_bench(tmp_path, "channel_startup", startup_wave(case["back_a_ms"]),
                          startup_wave(case["back_b_ms"]))
    assert code != 0 and "settle_ms" not in got


def bump_wave(height_mv):
    # a 20 us triangle on OUT after the step down at 20 us
    return pwl([(0.0, BASE_V), (40.0, BASE_V), (50.0, BASE_V + height_mv / 1000), (60.0, BASE_V)])


@pytest.mark.parametrize("name", ["supply_two_false", "supply_clean", "supply_range_b_only"])
def test_supply_step_false_pulses(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "supply_step", bump_wave(case["bump_a_mv"]),
                          bump_wave(case["bump_b_mv"]),
                          disc_lo=disc_wave(case["lo_a_us"]), disc_hi=disc_wave(case["hi_a_us"]),
                          disc_lo_b=disc_wave(case["lo_b_us"]), disc_hi_b=disc_wave(case["hi_b_us"]))
    assert code == 0
    assert got["false_pulses"] == case["false_pulses"]
    assert got["false_a"] == case["false_a"]
    assert got["false_b"] == case["false_b"]
    assert got["excursion_a_mv"] == pytest.approx(abs(case["bump_a_mv"]), abs=0.05)
    assert got["excursion_b_mv"] == pytest.approx(abs(case["bump_b_mv"]), abs=0.05)


def noise_expected(case):
    # kT/C of R1 across C1 within the bench's 1 kHz to 100 MHz, over the gain
    kt = 1.380649e-23 * 300.15
    corner = 1 / (2 * math.pi * 1360 * case["r1_l_um"] * case["c1_f"])
    share = (math.atan(100e6 / corner) - math.atan(1e3 / corner)) / (math.pi / 2)
    rms = math.sqrt(kt / case["c1_f"] * share)
    volts_per_e_b = case["peak_b_mv"] / 1000 / (10 * 6241.5)
    volts_per_e_a = case["peak_a_mv"] / 1000 / (10 * 6241.5)
    return rms / volts_per_e_b, rms / volts_per_e_a


def noise_wave(peak_mv):
    # a flat-topped pulse inside the bench's window after the 10 us event
    top = BASE_V + peak_mv / 1000
    return pwl([(0.0, BASE_V), (10.5, BASE_V), (11.5, top), (12.5, top), (14.5, BASE_V)])


def noise_params(case):
    return {"standin_r1_l": f'{case["r1_l_um"]}u', "standin_c1": case["c1_f"]}


def test_noise_known_answer(tmp_path):
    case = CASE["noise_r1_alone"]
    code, got = run_bench(tmp_path, "noise", noise_wave(case["peak_a_mv"]),
                          noise_wave(case["peak_b_mv"]), standin="standin_docafe_noise.spice",
                          params=noise_params(case), kit=True)
    enc_b, enc_a = noise_expected(case)
    assert code == 0
    assert got["enc_e"] == pytest.approx(enc_b, rel=0.02)
    assert got["enc_a_e"] == pytest.approx(enc_a, rel=0.02)
    assert got["enc_r1_e"] == pytest.approx(got["enc_e"], rel=0.01)
    for name in ["detector", "reset_b", "reset_off", "servo_sink", "servo_drive", "cancel",
                 "bias_core", "vref_pin"]:
        assert got[f"enc_{name}_e"] < 0.01 * got["enc_e"]


def test_noise_without_pulse_fails(tmp_path):
    case = CASE["noise_no_pulse"]
    code, got = run_bench(tmp_path, "noise", noise_wave(case["peak_a_mv"]),
                          noise_wave(case["peak_b_mv"]), standin="standin_docafe_noise.spice",
                          params=noise_params(case), kit=True)
    assert code != 0 and "enc_e" not in got


@pytest.mark.parametrize("name", ["threshold_lo_high", "threshold_hi_high"])
def test_threshold_error_each_sign(tmp_path, name):
    case = CASE[name]
    params = {"standin_off_lo": case["off_lo"], "standin_off_hi": case["off_hi"]}
    code, got = run_bench(tmp_path, "threshold", standin="standin_docafe_threshold.spice",
                          params=params)
    assert code == 0
    # the error is the offset less the 9.5 mV baseline, over the gain that
    # the bench measures itself; the stand-in's comparators are nearly steps,
    # so the figure is good to the width of the search's last bracket
    gain_lo = 0.154 / got["predicted_lo"]
    gain_hi = 1.064 / got["predicted_hi"]
    assert got["error_lo_fc"] == pytest.approx((case["off_lo"] - 0.00951) / gain_lo,
                                               abs=max(0.05, got["bracket_lo_fc"]))
    assert got["error_hi_fc"] == pytest.approx((case["off_hi"] - 0.00951) / gain_hi,
                                               abs=max(0.05, got["bracket_hi_fc"]))
    assert got["bracket_lo_fc"] < 1 and got["bracket_hi_fc"] < 1
    # the stand-in's gain is 3.5 mV/fC, less a little decay in the pulse
    assert 3.4e-3 < gain_lo < 3.52e-3 and 3.4e-3 < gain_hi < 3.52e-3


def test_threshold_without_firing_fails(tmp_path):
    case = CASE["threshold_lo_dead"]
    params = {"standin_off_lo": case["off_lo"], "standin_off_hi": case["off_hi"]}
    code, got = run_bench(tmp_path, "threshold", standin="standin_docafe_threshold.spice",
                          params=params)
    assert code != 0 and "error_lo_fc" not in got


def preamp_params(case):
    return {"standin_a0": case["a0"], "standin_cf_a": case["cf_a_ff"] * 1e-15,
            "standin_cf_b": case["cf_b_ff"] * 1e-15, "standin_supply_ua": case["supply_ua"],
            "standin_swap": case["swap"]}


def test_preamp_block_known_answer(tmp_path):
    case = CASE["preamp_known"]
    code, got = run_bench(tmp_path, "preamp_block", standin="standin_preamp.spice",
                          params=preamp_params(case))
    a0 = case["a0"]
    cin_a = 10e3
    cin_b = 10e3 + case["cf_a_ff"] - case["cf_b_ff"]
    cf_a = case["cf_a_ff"] * (1 + 1 / a0) + cin_a / a0
    cf_b = case["cf_b_ff"] * (1 + 1 / a0) + cin_b / a0
    unit = (cf_a - cf_b) / 18
    assert code == 0
    assert got["supply_ua"] == pytest.approx(case["supply_ua"], rel=1e-3)
    assert got["open_loop_db"] == pytest.approx(20 * math.log10(a0), abs=0.05)
    assert got["cf_a_ff"] == pytest.approx(cf_a, rel=1e-3)
    assert got["cf_b_ff"] == pytest.approx(cf_b, rel=1e-3)
    assert got["stray_ff"] == pytest.approx(cf_b - 2 * unit, abs=0.05)


def test_preamp_block_swapped_ranges_fail(tmp_path):
    code, got = run_bench(tmp_path, "preamp_block", standin="standin_preamp.spice",
                          params=preamp_params(CASE["preamp_swapped"]))
    assert code != 0 and "stray_ff" not in got


def test_preamp_ratio_known_answer(tmp_path):
    case = CASE["preamp_ratio_known"]
    code, got = run_bench(tmp_path, "preamp_ratio", standin="standin_preamp.spice",
                          params=preamp_params(case), kit=True,
                          cells="standin_preamp_ratio_cells.spice")
    a0 = case["a0"]
    # charge gain at PRE: 1 / (Cf (1 + 1/A0) + Cin / A0), with the 10 pF
    # detector at IN and, in range B, the range A capacitors to VREF as well
    gain_a = 1 / (case["cf_a_ff"] * (1 + 1 / a0) + 10e3 / a0)
    gain_b = 1 / (case["cf_b_ff"] * (1 + 1 / a0) + (10e3 + case["cf_a_ff"] - case["cf_b_ff"]) / a0)
    assert code == 0
    assert got["gain_a_mv_fc"] == pytest.approx(1e3 * gain_a, rel=1e-3)
    assert got["gain_b_mv_fc"] == pytest.approx(1e3 * gain_b, rel=1e-3)
    assert got["gain_ratio"] == pytest.approx(gain_b / gain_a, rel=1e-3)


def test_preamp_ratio_without_gain_fails(tmp_path):
    code, got = run_bench(tmp_path, "preamp_ratio", standin="standin_preamp.spice",
                          params=preamp_params(CASE["preamp_ratio_dead"]), kit=True,
                          cells="standin_preamp_ratio_cells.spice")
    assert code != 0 and "gain_ratio" not in got


def network_transfer(tmp_path, bench="gain_loop", names=("XCd", "XR1", "XC2", "XR2", "Rpre"),
                     string="r2string", nodes=("pres", "fb", "sum")):
    """Transfer from a bench's feedback node to INN, from an AC run of the
    bench's own network lines with the kit's passives."""
    lines = open(os.path.join(ROOT, "benches", bench + ".spice")).read().splitlines()
    network = [line for line in lines if line.split()[:1] and line.split()[0] in names]
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt " + string))
    end = next(i for i, line in enumerate(lines) if line.startswith(".ends " + string))
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    work = tmp_path / "network"
    work.mkdir()
    (work / "net.sp").write_text("\n".join(
        ["shaper network", ".lib " + os.path.join(models, "models", "cornerRES.lib") + " res_typ",
         ".lib " + os.path.join(models, "models", "cornerCAP.lib") + " cap_typ",
         f"Vpre {nodes[0]} 0 0.9", f"Vfb {nodes[1]} 0 dc 0.9 ac 1"] + network + lines[start:end + 1] +
        [".control", "ac dec 50 1 1g", f"wrdata net.txt v({nodes[2]})", ".endc", ".end", ""]))
    (work / ".spiceinit").write_text(open(os.path.join(models, ".spiceinit")).read())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    subprocess.run(["ngspice", "-b", "net.sp"], cwd=work, env=env, capture_output=True, timeout=300)
    rows = [line.split() for line in (work / "net.txt").read_text().splitlines() if line.strip()]
    return [(float(row[0]), complex(float(row[1]), float(row[2]))) for row in rows]


def gain_loop_expected(case, network):
    """Crossover and margin of A(s) beta(s), interpolated on the network's
    points; with beta = 1 the open loop's unity-gain frequency."""
    def loop(f, beta):
        s = 2j * math.pi * f
        return case["a0"] * beta / ((1 + s / (2 * math.pi * case["p1_hz"])) * (1 + s / (2 * math.pi * case["p2_hz"])))
    points = [(f, loop(f, beta)) for f, beta in network]
    for (f0, l0), (f1, l1) in zip(points, points[1:]):
        if abs(l0) >= 1 > abs(l1):
            share = math.log(abs(l0)) / (math.log(abs(l0)) - math.log(abs(l1)))
            crossing = f0 * (f1 / f0) ** share
            phase0, phase1 = math.degrees(cmath.phase(l0)), math.degrees(cmath.phase(l1))
            return crossing, 180 + phase0 + share * (phase1 - phase0)
    raise AssertionError("the expected loop has no crossing")


def gain_stage_params(case):
    return {"standin_a0": case["a0"], "standin_p1": case["p1_hz"], "standin_p2": case["p2_hz"],
            "standin_supply_ua": case["supply_ua"]}


@pytest.mark.parametrize("name", ["gain_loop_wide", "gain_loop_narrow"])
def test_gain_loop_margin(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "gain_loop", standin="standin_gain_stage.spice",
                          params=gain_stage_params(case), kit=True)
    crossing, margin = gain_loop_expected(case, network_transfer(tmp_path))
    assert code == 0
    assert got["crossing_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert got["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_gain_loop_without_gain_fails(tmp_path):
    case = CASE["gain_loop_no_gain"]
    code, got = run_bench(tmp_path, "gain_loop", standin="standin_gain_stage.spice",
                          params=gain_stage_params(case), kit=True)
    assert code != 0 and "pm_deg" not in got


@pytest.mark.parametrize("name", ["reset_a_slower", "reset_b_slower"])
def test_reset_block_decay_constants(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "reset_block", standin="standin_reset_block.spice",
                          params={"standin_rb": case["rb"], "standin_ra": case["ra"]})
    assert code == 0
    for leak in ("0na", "1na"):
        assert got[f"tau_a_{leak}_us"] == pytest.approx(case["tau_a_us"], rel=5e-3)
        assert got[f"tau_b_{leak}_us"] == pytest.approx(case["tau_b_us"], rel=5e-3)
    assert got["tau_spread_1na_pct"] == pytest.approx(case["spread_pct"], abs=0.1)


def test_reset_block_without_decay_fails(tmp_path):
    case = CASE["reset_b_stuck"]
    code, got = run_bench(tmp_path, "reset_block", standin="standin_reset_block.spice",
                          params={"standin_rb": case["rb"], "standin_ra": case["ra"]})
    assert code != 0 and "tau_spread_1na_pct" not in got


def comparator_params(case):
    return {"standin_offset": case["offset_mv"] / 1000, "standin_hyst": case["hyst_mv"] / 1000,
            "standin_supply_ua": case["supply_ua"]}


@pytest.mark.parametrize("name", ["comparator_fires", "comparator_late"])
def test_comparator_block_known_answer(tmp_path, name):
    case = CASE[name]
    code, got = run_bench(tmp_path, "comparator_block", standin="standin_comparator.spice",
                          params=comparator_params(case))
    up = case["offset_mv"] + case["hyst_mv"] / 2
    down = case["offset_mv"] - case["hyst_mv"] / 2
    assert code == 0
    for suffix in ("", "_top"):
        assert got[f"trip_up{suffix}_mv"] == pytest.approx(up, abs=0.1)
        assert got[f"trip_down{suffix}_mv"] == pytest.approx(down, abs=0.1)
        assert got[f"hysteresis{suffix}_mv"] == pytest.approx(case["hyst_mv"], abs=0.2)
    # the output pole (50 kOhm into 1 pF and the bench's 50 fF) to half swing,
    # 1 ns of the stand-in's hysteresis node, and the time the 100 mV in 10 ns
    # step takes from the crossing to the trip point
    assert got["delay_ns"] == pytest.approx(math.log(2) * 52.5 + 1 + up / 100 * 10, abs=1.5)
    assert got["fires_7mv"] == (1 if up < 7 else 0)
    assert got["fires_below"] == 0
    assert got["supply_ua"] == pytest.approx(case["supply_ua"] + 5, rel=1e-3)


def test_comparator_block_without_switching_fails(tmp_path):
    code, got = run_bench(tmp_path, "comparator_block", standin="standin_comparator.spice",
                          params=comparator_params(CASE["comparator_dead"]))
    assert code != 0 and "trip_up_mv" not in got


def test_bias_block_known_answer(tmp_path):
    case = CASE["bias_known"]
    code, got = run_bench(tmp_path, "bias_block", standin="standin_bias_block.spice", kit=True,
                          params={"standin_scale": case["scale"], "standin_line_pct": case["line_pct"],
                                  "standin_core_ua": case["core_ua"]})
    assert code == 0
    nominal = 20 * (1 + case["line_pct"] / 100 * 0.6 / 0.9)
    assert got["ib_pre_ua"] == pytest.approx(nominal, rel=1e-3)
    assert got["ib_rst_ua"] == pytest.approx(1.0, rel=1e-3)
    assert got["ib_flt_ua"] == pytest.approx(0.27, rel=1e-3)
    assert got["ib_ota_ua"] == pytest.approx(10.0, rel=1e-3)
    assert got["supply_ua"] == pytest.approx(nominal + 1 + 0.27 + 10 + 5 + 5 + case["core_ua"], rel=1e-3)
    assert got["line_pct"] == pytest.approx(100 * 20 * case["line_pct"] / 100 / nominal, rel=1e-2)


def test_bias_block_without_current_fails(tmp_path):
    case = CASE["bias_dead"]
    code, got = run_bench(tmp_path, "bias_block", standin="standin_bias_block.spice", kit=True,
                          params={"standin_scale": case["scale"], "standin_line_pct": case["line_pct"],
                                  "standin_core_ua": case["core_ua"]})
    assert code != 0 and "line_pct" not in got


@pytest.mark.parametrize("name", ["gain_loop_wide", "gain_loop_narrow"])
def test_gain_ota_block_loop_and_gain(tmp_path, name):
    # the stand-in has no output limits, so the swing and step figures are
    # not checked here
    case = CASE[name]
    code, got = run_bench(tmp_path, "gain_ota_block", standin="standin_gain_stage.spice",
                          params=gain_stage_params(case), kit=True)
    network = network_transfer(tmp_path, "gain_ota_block", ("Rpre2", "XCd2", "XR1n2", "XC22", "XR22"),
                               "rstring", ("vrefs", "fb2", "inn2"))
    crossing, margin = gain_loop_expected(case, network)
    unity, _ = gain_loop_expected(case, [(f, 1) for f, _ in network])
    assert code == 0
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(case["a0"]), abs=0.05)
    assert got["gbw_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert got["fu_loop_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert got["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert got["supply_ua"] == pytest.approx(case["supply_ua"] + 10, rel=1e-3)


def overload_waves(stuck=False):
    # PRE and OUT of range B, then PRE of range A, as PWL strings
    if stuck:
        pre_b = pwl([(0, 0.9), (5, 0.9), (5.1, 0.4), (6000, 0.4)])
    else:
        pre_b = pwl([(0, 0.9), (5, 0.9), (5.1, 0.4), (305, 0.88), (306, 0.9),
                     (2000, 0.9), (2000.1, -0.1), (3000, 0.88), (3001, 0.9)])
    out_b = pwl([(0, 0.9), (5, 0.9), (6, 1.25), (45, 0.935), (46, 0.9),
                 (2000, 0.9), (2001, 1.1), (3500, 0.935), (3501, 0.9)])
    pre_a = pwl([(0, 0.9), (5, 0.9), (5.1, 0.7), (6, 0.7), (204, 0.898), (206, 0.9)])
    return pre_b, out_b, pre_a


def test_overload_known_answer(tmp_path):
    case = CASE["overload_known"]
    pre_b, out_b, pre_a = overload_waves()
    code, got = run_bench(tmp_path, "overload", wave_a="0.9", wave_b=out_b, disc_lo=pre_a,
                          disc_lo_b=pre_b, standin="standin_docafe_overload.spice")
    assert code == 0
    assert got["dead_100fc_us"] == pytest.approx(case["dead_100fc_us"], rel=2e-2)
    assert got["dead_400fc_us"] == pytest.approx(case["dead_400fc_us"], rel=2e-2)
    assert got["reset_current_na"] == pytest.approx(case["reset_current_na"], rel=2e-2)
    assert got["full_scale_rate_khz"] == pytest.approx(case["full_scale_rate_khz"], rel=2e-2)
    assert got["recovery_a_us"] == pytest.approx(case["recovery_a_us"], rel=2e-2)


def test_overload_never_back_fails(tmp_path):
    pre_b, out_b, pre_a = overload_waves(stuck=True)
    code, got = run_bench(tmp_path, "overload", wave_a="0.9", wave_b=out_b, disc_lo=pre_a,
                          disc_lo_b=pre_b, standin="standin_docafe_overload.spice")
    assert code != 0 and "dead_100fc_us" not in got
