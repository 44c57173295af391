"""benches/trim_temp.py: the 27 C trim run's header and figures for the -40 and 85 C reads (R29)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_temp  # noqa: E402
from runner import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "trim_run_deck.sp"


def test_header_from_run_takes_models_temp_and_trailing_params():
    head = trim_temp.header_from_run(CASE.read_text()).splitlines()
    assert head[0].startswith(".lib ")
    assert ".temp 27" in head
    # the corner's and the row's parameters that follow the deck's .endc
    assert head[-4:] == [".param vdd=1.2", ".param vddh=3.3", ".param rsrc=50", ".param tread=0"]
    # neither the title, nor the cells, nor the deck's own body
    assert not any(l.startswith("*") for l in head)
    assert not any("cells.spice" in l or l.startswith(".subckt") or l.startswith("vcc") for l in head)


def test_header_from_run_refuses_a_deck_without_temp_or_params():
    text = CASE.read_text()
    with pytest.raises(BenchError):
        trim_temp.header_from_run(text.replace(".temp 27\n", ""))
    with pytest.raises(BenchError):
        trim_temp.header_from_run(text.replace(".include cells.spice\n", ""))
    cut = text[:text.index(".endc")] + ".endc\n.end\n"
    with pytest.raises(BenchError):
        trim_temp.header_from_run(cut)


def test_trim_figures_reads_code_and_err():
    assert trim_temp.trim_figures("code = 12\ntrim_err = 0\ntread = 1\nbias_err_pct = 0.5\n") == (12, 0, 1)
    assert trim_temp.trim_figures("code = 31\ntrim_err = 1\ntread = 0\n") == (31, 1, 0)


@pytest.mark.parametrize("log", ["code = 12\ntread = 1\n", "trim_err = 0\ntread = 1\n",
                                 "code = nan\ntrim_err = 0\ntread = 1\n", "code = 12\ntrim_err = 0\n", ""])
def test_trim_figures_refuses_a_log_without_them(log):
    with pytest.raises(BenchError):
        trim_temp.trim_figures(log)


def test_read_deck_sets_the_temperature_after_the_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim_temp.read_deck(9, -40).splitlines()
    assert text[1].startswith(".include ") and text[1].endswith("h.spice")
    assert text[2].endswith("cells.spice")
    assert text[3] == ".temp -40"
    bits = {l.split("=")[0]: l.split("=")[1] for l in text if l.startswith(".param f")}
    assert bits == {".param f4": "0", ".param f3": "1", ".param f2": "0", ".param f1": "0", ".param f0": "1"}

