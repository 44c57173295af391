"""Tests of the board tolerance runs' pieces (benches/board.py) and of the
datasheet's board section (docs/datasheet.py) without a simulation."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "docs"))
import board  # noqa: E402


def copy_views(tmp_path):
    for v in board.VIEWS:
        (tmp_path / v).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / v, tmp_path / v)


@pytest.mark.parametrize("variant", sorted(board.VARIANTS))
def test_change_is_one_thing(tmp_path, variant):
    """Each variant changes its own elements, doubled, in both views, and no
    other line; the pads stay with the ESL run, the ESL with the pads run."""
    copy_views(tmp_path)
    before, after = board.apply_change(tmp_path, variant, tmp_path)
    names = board.VARIANTS[variant]["elements"]
    for view in board.VIEWS:
        old = (ROOT / view).read_text().splitlines()
        new = (tmp_path / view).read_text().splitlines()
        assert len(old) == len(new)
        changed = [(a, b) for a, b in zip(old, new) if a != b]
        assert sorted(b.split()[0] for a, b in changed) == sorted(names)
        for a, b in changed:
            assert float(b.split()[3]) == pytest.approx(2 * float(a.split()[3]))
            assert a.split()[:3] == b.split()[:3]
    for t in ("IN", "OUT"):
        if variant == "esl":
            assert after[t]["esl"] == pytest.approx(2 * before[t]["esl"])
            assert after[t]["pad_a"] == before[t]["pad_a"]
        else:
            assert after[t]["pad_a"] == pytest.approx(2 * before[t]["pad_a"])
            assert after[t]["esl"] == before[t]["esl"]
        assert after[t]["c"] == before[t]["c"] and after[t]["esr"] == before[t]["esr"]
    diff = (tmp_path / "change.diff").read_text().splitlines()
    added = [l for l in diff if l.startswith("+") and not l.startswith("+++")]
    assert len(added) == len(board.VIEWS) * len(names)


def test_change_refuses_a_missing_element(tmp_path):
    copy_views(tmp_path)
    p = tmp_path / board.VIEWS[0]
    p.write_text("\n".join(l for l in p.read_text().splitlines()
                           if not l.startswith("LOUT ")) + "\n")
    with pytest.raises(board.BoardError, match="no element LOUT"):
        board.apply_change(tmp_path, "esl", tmp_path)


def test_rows_and_judging():
    rows = board.sp_rows(ROOT)
    names = [r["name"] for r in rows]
    # the locked rows and the project's own, read from the files
    for n in ("s21_1g", "flatness", "s11", "s22", "mu", "flatness_20g",
              "low_corner", "flatness_low", "s11_low", "s22_low", "gd_variation"):
        assert n in names
    mu = next(r for r in rows if r["name"] == "mu")
    assert mu["min"] == 1 and mu["source"] == "signoff/devra.limits.toml"
    runs = {"tt": {"figures": {"mu_min": 0.98, "s11_max_db": -10.0}}}
    judged, missing = board.judge([mu, next(r for r in rows if r["name"] == "s11"),
                                   next(r for r in rows if r["name"] == "s22")], runs, ["tt"])
    assert judged[0]["cells"]["tt"]["holds"] is False
    assert judged[1]["cells"]["tt"]["holds"] is True
    # a figure that was not printed is not judged, and the run fails
    assert judged[2]["cells"]["tt"]["holds"] is None
    assert missing and "s22" in missing[0]


def test_datasheet_board_section_without_runs(tmp_path):
    import datasheet
    text = "\n".join(datasheet.board_section(tmp_path))
    assert text.count("Not run yet") == 2
    assert "broadband (ultra-wideband) multilayer capacitor" in text
    # the class's figures, from the committed RF view
    cp = datasheet.coupling_parts()
    assert f"{cp['Cin']['band'][0]:.3f} dB, {cp['Cin']['band'][1]:.1f} dB" in text
