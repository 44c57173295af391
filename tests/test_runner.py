"""Tests of the benches' shared log reading and checks, dacref's tolerated runs and sigma's summaries."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import dacref  # noqa: E402
import runner  # noqa: E402
import sigma  # noqa: E402
from runner import BenchError  # noqa: E402


def log(case):
    """(stdout, stderr) of a log in runner.run_deck's layout."""
    out, _, err = (CASES / case).read_text().partition("\n--- stderr ---\n")
    return out, err


# ---------------------------------------------------------------- ngspice logs
def test_good_log():
    figs = runner.judge_run("sp", 0, *log("log_sp_good.txt"))
    assert figs == {"code_used": 13.0, "i_cells_op_ma": 10.023}
    assert runner.need(figs, "i_cells_op_ma", "code_used") == [10.023, 13.0]


def test_missing_figure_fails():
    figs = runner.judge_run("sp", 0, *log("log_sp_missing.txt"))
    with pytest.raises(BenchError, match="i_cells_op_ma"):
        runner.need(figs, "code_used", "i_cells_op_ma", where="sp")


@pytest.mark.parametrize("case", ["log_sp_vector.txt", "log_tran_step.txt", "log_bad_number.txt"])
def test_error_lines_fail(case):
    with pytest.raises(BenchError):
        runner.judge_run("x", 0, *log(case))


def test_nan_figure_fails_when_needed():
    figs = runner.judge_run("x", 0, *log("log_nan.txt"))
    with pytest.raises(BenchError):
        runner.need(figs, "i_cells_op_ma")


def test_non_zero_exit_fails():
    with pytest.raises(BenchError):
        runner.judge_run("sp", 1, *log("log_sp_good.txt"))


def test_error_line_on_the_last_line_of_stdout():
    # stdout without a final newline must not glue stderr's first line onto its last
    # one: "a = 1Error: ..." would match no error pattern
    with pytest.raises(BenchError):
        runner.judge_run("sp", 0, "a = 1", "Error: unknown subckt: xq1\n")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xq1", "simulation(s) aborted",
                                  "Warning: source stepping failed", "doAnalyses: iteration limit reached",
                                  "Unable to open file spice/lines_rf.sp", "Fatal error: out of memory"])
def test_each_error_word(line):
    with pytest.raises(BenchError):
        runner.judge_run("x", 0, "a = 1\n", line + "\n")


def test_figure_lines_only():
    figs = runner.parse_figures("code = 16\n  x_y = -1.5e-3 \nnot a figure = 3 4\nNote: a = b\n")
    assert figs == {"code": 16.0, "x_y": -1.5e-3}


@pytest.mark.parametrize("i_op, ok", [(10.2, True), (9.8, True), (10.21, False), (9.79, False),
                                      (float("nan"), False)])
def test_check_live_both_sides(i_op, ok):
    trim = {"i_cells_ma": 10.0}
    if ok:
        runner.check_live(i_op, trim, "sp")
    else:
        with pytest.raises(BenchError):
            runner.check_live(i_op, trim, "sp")


def test_check_live_needs_the_trim_figure():
    with pytest.raises(BenchError):
        runner.check_live(10.0, {"code": 16}, "sp")


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0, 0)), (13, (0, 1, 1, 0, 1)),
                                         (16, (1, 0, 0, 0, 0)), (22, (1, 0, 1, 1, 0)),
                                         (31, (1, 1, 1, 1, 1))])
def test_code_bits(code, bits):
    # bits in the order 4..0: c4 is the MSB
    assert runner.code_bits(code) == {f"c{k}": b for k, b in zip((4, 3, 2, 1, 0), bits)}
    assert runner.code_bits(code, prefix="f") == {f"f{k}": b for k, b in zip((4, 3, 2, 1, 0), bits)}


@pytest.mark.parametrize("code", [-1, 32, 13.0, None])
def test_code_bits_outside_five_bits_fail(code):
    with pytest.raises(BenchError):
        runner.code_bits(code)


@pytest.mark.parametrize("figs, ok", [
    ({"code_used": 13.0, "i_cells_op_ma": 10.1}, True),
    ({"code_used": 12.0, "i_cells_op_ma": 10.1}, False),    # R6: another code read back
    ({"code_used": 14.0, "i_cells_op_ma": 10.0}, False),
    ({"code_used": 13.0, "i_cells_op_ma": 10.3}, False),    # not the live bias
    ({"code_used": 13.0, "i_cells_op_ma": 9.7}, False),
    ({"code_used": 13.0}, False),                           # a figure missing
    ({"i_cells_op_ma": 10.0}, False),
    ({"code_used": float("nan"), "i_cells_op_ma": 10.0}, False),
])
def test_check_at_code(figs, ok):
    trim = {"i_cells_ma": 10.0}
    if ok:
        assert runner.check_at_code(figs, 13, trim, "sp") == figs["i_cells_op_ma"]
    else:
        with pytest.raises(BenchError):
            runner.check_at_code(figs, 13, trim, "sp")


def test_run_at_code_sets_the_bits_and_checks(monkeypatch):
    seen = {}
    def deck_text(bench, params=None):
        seen["deck"] = (bench, params)
        return "deck"
    monkeypatch.setattr(runner, "deck_text", deck_text)
    monkeypatch.setattr(runner, "run_deck", lambda name, text: {"code_used": 22.0, "i_cells_op_ma": 10.0,
                                                                "x": 1.0})
    figs = runner.run_at_code("noise", "noise.sp", 22, {"i_cells_ma": 10.0})
    assert figs["x"] == 1.0
    assert seen["deck"] == ("noise.sp", {"c4": 1, "c3": 0, "c2": 1, "c1": 1, "c0": 0})
    with pytest.raises(BenchError):
        runner.run_at_code("noise", "noise.sp", 21, {"i_cells_ma": 10.0})


def bench_exit(tmp_path, body):
    script = tmp_path / "b.py"
    script.write_text(f"import sys\nsys.path.insert(0, {str(ROOT / 'benches')!r})\n"
                      "import runner\nfrom runner import BenchError\n"
                      f"def body():\n    {body}\nrunner.main(body)\n")
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=30)


def test_main_exits_non_zero(tmp_path):
    p = bench_exit(tmp_path, "raise BenchError('x: figures missing')")
    assert p.returncode == 1 and "bench failed" in p.stderr and p.stdout == ""
    p = bench_exit(tmp_path, "return {'a': 1.0, 'b': float('nan')}")
    assert p.returncode == 1 and p.stdout == ""
    p = bench_exit(tmp_path, "return {'a': 1.0, 'b': 2.5}")
    assert p.returncode == 0 and p.stdout == "a = 1\nb = 2.5\n"


# ---------------------------------------------------------------- dacref
def whole(case):
    return (CASES / case).read_text()


def test_dacref_pseudo_tolerated_only_when_asked():
    assert dacref.tolerated_figures(whole("log_dacref_pseudo.txt"), pseudo=True)["pm_deg"] == 89.3
    assert dacref.tolerated_figures(whole("log_dacref_pseudo.txt"), pseudo=False) is None
    assert dacref.tolerated_figures(whole("log_dacref_pseudo_failed.txt"), pseudo=True) is None


@pytest.mark.parametrize("case", ["log_sp_vector.txt", "log_tran_step.txt", "log_sp_good.txt"])
def test_dacref_other_failures_not_tolerated(case):
    # a real error is never tolerated; nor is a run that failed with no error line
    assert dacref.tolerated_figures(whole(case), pseudo=True) is None


@pytest.mark.parametrize("final, live, pct", [(0.2828, 0.28, 1.0), (0.2772, 0.28, 1.0), (0.28, 0.28, 0.0)])
def test_dacref_startup_err_both_sides(final, live, pct):
    assert dacref.startup_err_pct(final, live) == pytest.approx(pct, abs=1e-9)


def test_dacref_startup_err_zero_live_fails():
    with pytest.raises(BenchError):
        dacref.startup_err_pct(0.28, 0.0)


NETLIST = """* a made-up dacref netlist in xschem's form: QC's emitters on e, MP1's gate on g
.subckt dacref vddh iref vss
XQC1 c e vss vss npn13G2 Nx=1
XQC2 c e vss vss npn13G2 Nx=1
XMP1 a g vddh vddh sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP2 g g vddh vddh sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
"""


def test_dacref_opened_loops():
    text = dacref.opened_loops(NETLIST)
    assert text.splitlines()[0] == ".subckt dacref_lg vddh iref vss e eb g gb"
    assert "XQC1 c eb vss vss" in text and "XQC2 c eb vss vss" in text
    assert "XMP1 a gb vddh" in text and "XMP2 g g vddh" in text


@pytest.mark.parametrize("bad", [NETLIST.replace("XMP1 a g", "XMP1 a h"), NETLIST.replace(".subckt dacref", ".subckt ref"),
                                 NETLIST.replace("c e vss", "c x vss")])
def test_dacref_loops_not_found_fail(bad):
    with pytest.raises(BenchError):
        dacref.opened_loops(bad)


# ---------------------------------------------------------------- sigma
@pytest.mark.parametrize("vals", [[2.4, 2.5, 2.6], [2.6, 2.5, 2.4]])
def test_sigma_line_min_max_both_orders(vals):
    # mean 2.5, sample sigma 0.1 = 4.00 % of it, least 2.4, most 2.6
    line = sigma.case_line("all", vals)
    assert line.startswith("all: mean 2.5000 mA sigma 4.00 % min 2.4000 max 2.6000 seeds ")


def test_sigma_one_seed_fails():
    with pytest.raises(RuntimeError):
        sigma.case_line("all", [2.5])


def test_sigma_live_current():
    assert sigma.live_current(0, "x\ni_live_ma = 2.514\n", "") == 2.514
    with pytest.raises(RuntimeError):
        sigma.live_current(0, "i_live_ma = 2.514\n", "Error: no such vector as x\n")
    for rc, out in ((1, "i_live_ma = 2.514\n"), (0, "i_live_ma = -\n"), (0, "i_live_ma = 2.5x\n"), (0, "none\n")):
        with pytest.raises(RuntimeError):
            sigma.live_current(rc, out, "")


def sample_dirs(tmp_path, n, skip_final=None):
    for k in range(1, n + 1):
        d = tmp_path / f"ss_cold_sample_{k}"
        d.mkdir()
        fin = "" if k == skip_final else f"i_final_ma = {10 + k / 100:.4f}\n"
        (d / "command.log").write_text(f"i_live_ma = {10 + k / 100 + 0.001:.4f}\n" + fin)


def test_sigma_pairs_in_sample_order(tmp_path, capsys):
    sample_dirs(tmp_path, 24)
    sigma.pairs(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    names = [l.split(":")[0] for l in lines[1:25]]
    assert names == [f"ss_cold_sample_{k}" for k in range(1, 25)]  # 10 after 9
    assert lines[1] == "ss_cold_sample_1: 10.0110 10.0100 -0.010"


def test_sigma_pairs_missing_figure_or_samples_fail(tmp_path):
    sample_dirs(tmp_path, 24, skip_final=7)
    with pytest.raises(RuntimeError):
        sigma.pairs(tmp_path)
    other = tmp_path / "few"
    other.mkdir()
    sample_dirs(other, 23)
    with pytest.raises(RuntimeError):
        sigma.pairs(other)
