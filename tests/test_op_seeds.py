# =============================================================================
# test_op_seeds.py    counting of the operating-point runs
# =============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import op_seeds  # noqa: E402


def case(name):
    return open(os.path.join(CASES, name)).read()


def run_bench(tmp_path, standin, wave_a, wave_b, wave_lo="0", wave_hi="0"):
    """Runs benches/op_seeds.spice on a channel stand-in; returns its log."""
    assert shutil.which("ngspice"), "ngspice is missing"
    lines = open(os.path.join(ROOT, "benches", "op_seeds.spice")).read().splitlines()
    deck = [lines[0], ".param vdd=3.3"]
    for line in lines[1:]:
        if line == ".include circuits/docafe.spice":
            deck.append(".include " + os.path.join(CASES, standin))
            deck += [f"Vwa wave_a 0 {wave_a}", f"Vwb wave_b 0 {wave_b}", "Vsup supply_ma 0 0",
                     f"Vwl wave_lo 0 {wave_lo}", f"Vwh wave_hi 0 {wave_hi}",
                     f"Vwlb wave_lo_b 0 {wave_lo}", f"Vwhb wave_hi_b 0 {wave_hi}"]
        elif line.startswith(".include benches/"):
            deck.append(".include " + os.path.join(ROOT, line.split()[1]))
        else:
            deck.append(line)
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    return done.stdout + done.stderr


def write_run(folder, number, log):
    run = folder / "spec" / "op_seeds" / f"typical_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run\n.option seed={number} method=gear\n")
    (run / "run.log").write_text(log)


# ---------------------------------------------------------------- one log
def test_found_log():
    results = op_seeds.parse_log(case("op_seeds_found.log"))
    assert results["A"]["found"] and results["B"]["found"]
    assert results["A"]["iterations"] == 13234
    assert results["B"]["iterations"] == 19904
    assert results["B"]["off_out_mv"] == pytest.approx(2.64556)
    assert results["A"]["seconds"] > 1


def test_failed_log():
    results = op_seeds.parse_log(case("op_seeds_failed.log"))
    assert results["A"]["found"]
    assert not results["B"]["found"]
    assert "off_out_mv" not in results["B"]
    assert results["B"]["iterations"] > results["A"]["iterations"]


@pytest.mark.parametrize("garble", ["truncated", "no_outcome", "nan", "fallback", "message",
                                    "swapped", "no_iterations"])
def test_garbled_log_fails(garble):
    text = case("op_seeds_found.log")
    if garble == "truncated":
        text = text[:text.index("op_seeds: range 1 end")]
    elif garble == "no_outcome":
        text = text.replace("op_seeds: range 1 found\n", "")
    elif garble == "nan":
        text = text.replace("off_out_mv 2.64556", "off_out_mv nan")
    elif garble == "fallback":
        text = text.replace("No. of Data Rows", "Transient op started\nNo. of Data Rows", 1)
    elif garble == "message":
        # a failure message that no range owns
        text += "Error: The operating point could not be simulated successfully.\n"
    elif garble == "swapped":
        text = text.replace("range 0 end", "range 1 end", 1)
    else:
        text = text.replace("Total iterations = 19904\n", "")
    with pytest.raises(op_seeds.LogError):
        op_seeds.parse_log(text)


# ---------------------------------------------------------------- the bench on stand-ins
def test_bench_found_both_ranges(tmp_path):
    # OUT 30 mV above VREF in range A and 50 mV below it in range B
    results = op_seeds.parse_log(run_bench(tmp_path, "standin_docafe.spice", "0.93", "0.85",
                                           wave_hi="0.2"))
    assert results["A"]["found"] and results["B"]["found"]
    assert results["A"]["off_out_mv"] == pytest.approx(30.0, abs=0.01)
    assert results["B"]["off_out_mv"] == pytest.approx(50.0, abs=0.01)
    assert results["A"]["off_in_mv"] == pytest.approx(0.0, abs=0.01)
    assert results["B"]["disc_v"] == pytest.approx(0.2, abs=1e-4)


def test_bench_failed_range_b(tmp_path):
    results = op_seeds.parse_log(run_bench(tmp_path, "standin_docafe_op.spice", "0.9", "0.9"))
    assert results["A"]["found"]
    assert not results["B"]["found"]


# ---------------------------------------------------------------- one corner
def test_count_over_seeds(tmp_path):
    found = case("op_seeds_found.log")
    failed = case("op_seeds_failed.log")
    # unequal iteration counts in both orders, so min and max are not the ends
    write_run(tmp_path, 1, found.replace("= 19904", "= 25000"))
    write_run(tmp_path, 2, failed)
    write_run(tmp_path, 3, found.replace("= 19904", "= 15000"))
    write_run(tmp_path, 4, found.replace("= 19904", "= 30000").replace("off_out_mv 2.64556", "off_out_mv 120.0"))
    logs = op_seeds.sample_logs(str(tmp_path), 4)
    table = op_seeds.count({seed: op_seeds.parse_log(open(path).read()) for seed, path in logs.items()})
    assert table["A"]["found"] == 4 and table["A"]["failed"] == []
    assert table["B"]["found"] == 3 and table["B"]["failed"] == [2]
    assert table["B"]["off"] == [4]
    assert min(table["B"]["iterations"]) == 15000 and max(table["B"]["iterations"]) == 30000
    lines = op_seeds.report("typical", table)
    assert "range B  found 3 of 4" in lines[1] and "failed seeds 2" in lines[1]


def test_missing_seed_fails(tmp_path):
    write_run(tmp_path, 1, case("op_seeds_found.log"))
    write_run(tmp_path, 3, case("op_seeds_found.log"))
    with pytest.raises(op_seeds.LogError):
        op_seeds.sample_logs(str(tmp_path), 3)


def test_no_runs_fails(tmp_path):
    with pytest.raises(op_seeds.LogError):
        op_seeds.sample_logs(str(tmp_path), 4)
