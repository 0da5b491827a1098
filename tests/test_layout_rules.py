# =============================================================================
# test_layout_rules.py    known-answer layouts for tools/layout_rules.py
# =============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)


def draw(tmp_path, boxes, name="rules.gds"):
    """Write one cell of (layer, x0, y0, x1, y1) boxes and return its path."""
    library = gdstk.Library()
    cell = library.new_cell("top")
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(path, capsys):
    status = layout_rules.main([str(path)])
    return status, capsys.readouterr().out


def tie(x0, y0):
    """A 1 um substrate tie with one contact."""
    return [(ACTIV, x0, y0, x0 + 1, y0 + 1), (PSD, x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2),
            (CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)]


# ---------------------------------------------------------------- LU.b
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("far, status", [(20.0, 0), (20.05, 1)])
def test_tie_reach(tmp_path, capsys, side, far, status):
    # N+ from 1 um to far um past the tie's edge, on either side of it
    nplus = (ACTIV, 1 + 1, 0, 1 + far, 1) if side == "right" else (ACTIV, -far, 0, -1, 1)
    path = draw(tmp_path, tie(0, 0) + [nplus])
    code, out = run(path, capsys)
    assert code == status
    assert ("LU.b" in out) and (("violation" in out) == bool(status))


def test_tie_reach_diagonal(tmp_path, capsys):
    # a corner 14 um right and 14 um up is 19.8 um away; 15 and 15 is 21.2 um
    near = draw(tmp_path, tie(0, 0) + [(ACTIV, 14, 14, 14.5, 14.5)], "near.gds")
    far = draw(tmp_path, tie(0, 0) + [(ACTIV, 16, 16, 16.5, 16.5)], "far.gds")
    assert run(near, capsys)[0] == 0
    assert run(far, capsys)[0] == 1


def test_nplus_inside_well_needs_no_tie(tmp_path, capsys):
    path = draw(tmp_path, tie(0, 0) + [(NWELL, 40, -1, 50, 2), (ACTIV, 41, 0, 49, 1)])
    assert run(path, capsys)[0] == 0


def test_tie_without_contact_is_no_tie(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, 2, 0, 3, 1)]
    assert run(draw(tmp_path, boxes), capsys)[0] == 1


# ---------------------------------------------------------------- wide-metal spacing
def pair(layer, width, gap, run, side, neighbour=0.2):
    """A wide line of the width and a narrow neighbour facing it over the run."""
    wide = (layer, 0, 0, width, run + 4)
    if side == "right":
        other = (layer, width + gap, 2, width + gap + neighbour, 2 + run)
    elif side == "left":
        other = (layer, -gap - neighbour, 2, -gap, 2 + run)
    elif side == "above":
        wide = (layer, 0, 0, run + 4, width)
        other = (layer, 2, width + gap, 2 + run, width + gap + neighbour)
    else:
        wide = (layer, 0, 0, run + 4, width)
        other = (layer, 2, -gap - neighbour, 2 + run, -gap)
    return [wide, other]


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("layer, width, space", [(M1, 0.35, 0.22), (M2, 0.45, 0.24), (M5, 0.45, 0.24)])
def test_wide_line_space(tmp_path, capsys, side, layer, width, space):
    met = draw(tmp_path, pair(layer, width, space, 2.0, side), "met.gds")
    broken = draw(tmp_path, pair(layer, width, space - 0.01, 2.0, side), "broken.gds")
    code, out = run(met, capsys)
    assert code == 0, out
    code, out = run(broken, capsys)
    assert code == 1, out
    assert f"{space - 0.01:.3f} um" in out


@pytest.mark.parametrize("layer, width, gap", [(M1, 0.30, 0.2), (M2, 0.39, 0.22)])
def test_line_at_the_width_is_not_wide(tmp_path, capsys, layer, width, gap):
    assert run(draw(tmp_path, pair(layer, width, gap, 2.0, "right")), capsys)[0] == 0


@pytest.mark.parametrize("layer, width, space", [(M1, 0.35, 0.22), (M2, 0.45, 0.24)])
def test_short_run_is_free(tmp_path, capsys, layer, width, space):
    # 1.0 um of run is not above 1 um
    assert run(draw(tmp_path, pair(layer, width, space - 0.02, 1.0, "right")), capsys)[0] == 0
    assert run(draw(tmp_path, pair(layer, width, space - 0.02, 1.05, "right")), capsys)[0] == 1


@pytest.mark.parametrize("side", ["right", "above"])
def test_very_wide_line(tmp_path, capsys, side):
    # 0.6 um beside lines wider than 10 um over more than 10 um of run
    assert run(draw(tmp_path, pair(M2, 10.5, 0.6, 10.5, side)), capsys)[0] == 0
    code, out = run(draw(tmp_path, pair(M2, 10.5, 0.55, 10.5, side)), capsys)
    assert code == 1 and "Mn.f" in out and "0.550 um" in out
    assert run(draw(tmp_path, pair(M2, 10.5, 0.55, 9.5, side)), capsys)[0] == 0


def test_top_metal2(tmp_path, capsys):
    assert run(draw(tmp_path, pair(TM2, 5.5, 5.0, 55.0, "right", 2.0)), capsys)[0] == 0
    code, out = run(draw(tmp_path, pair(TM2, 5.5, 4.9, 55.0, "right", 2.0)), capsys)
    assert code == 1 and "TM2.bR" in out and "4.900 um" in out
    assert run(draw(tmp_path, pair(TM2, 5.5, 4.9, 45.0, "right", 2.0)), capsys)[0] == 0


@pytest.mark.parametrize("first, second", [(0.30, 0.215), (0.215, 0.30)])
def test_closest_of_two_neighbours(tmp_path, capsys, first, second):
    # one neighbour on each side; the nearer one is reported, in either order
    boxes = [(M1, 0, 0, 0.4, 6), (M1, 0.4 + first, 1, 0.6 + first, 5), (M1, -second - 0.2, 1, -second, 5)]
    code, out = run(draw(tmp_path, boxes), capsys)
    assert code == 1
    assert f"{min(first, second):.3f} um" in out


def test_run_made_of_two_pieces(tmp_path, capsys):
    # two 0.6 um pieces that touch face the line over 1.2 um together
    boxes = [(M1, 0, 0, 0.4, 6), (M1, 0.6, 1, 0.8, 1.6), (M1, 0.6, 1.6, 1.0, 2.2)]
    assert run(draw(tmp_path, boxes), capsys)[0] == 1


# ---------------------------------------------------------------- unreadable input
def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path / "none.gds", capsys)[0] == 2


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run(path, capsys)[0] == 2


def test_truncated_gds_fails(tmp_path, capsys):
    path = draw(tmp_path, pair(M1, 0.35, 0.22, 2.0, "right"))
    path.write_bytes(path.read_bytes()[:40])
    assert run(path, capsys)[0] == 2


def test_command_line_exit_status(tmp_path):
    broken = draw(tmp_path, pair(M1, 0.35, 0.2, 2.0, "right"))
    script = ROOT / "tools" / "layout_rules.py"
    assert subprocess.run([sys.executable, str(script), str(broken)], capture_output=True).returncode == 1
    assert subprocess.run([sys.executable, str(script), str(tmp_path / "x.gds")], capture_output=True).returncode == 2
