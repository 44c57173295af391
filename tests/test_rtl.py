"""Tests of the trim logic: build, synthesis check, Icarus unit bench and the d_cosim smoke deck."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "devra_trim.sv"
TB = ROOT / "tests" / "rtl" / "tb_devra_trim.sv"
SMOKE = ROOT / "tests" / "rtl" / "cosim_smoke.sp"
VVP = {16: ROOT / "build" / "rtl" / "devra_trim.vvp",
       64: ROOT / "build" / "rtl" / "devra_trim_settle64.vvp"}
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)",
                    re.MULTILINE)


def run(cmd, cwd, timeout, env=None):
    """Run a command; fail on a non-zero exit, with its output."""
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                       timeout=timeout)
    out = p.stdout + p.stderr
    assert p.returncode == 0, f"{cmd} exited {p.returncode}:\n{out[-4000:]}"
    return out


def figures(text):
    """First value printed under each name ("name = number")."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, float(value))
    return found


def make(target):
    # rtl/rtl.mk is self-contained; naming it keeps this test independent of
    # the top Makefile's include line.
    return run(["make", "--no-print-directory", "-f", "rtl/rtl.mk",
                "SHELL=/bin/bash", target], ROOT, 120)


@pytest.fixture(scope="module")
def images():
    for tool in ("make", "iverilog", "vvp", "ngspice"):
        assert shutil.which(tool), f"{tool} not on PATH"
    make("rtl")
    for vvp in VVP.values():
        assert vvp.is_file(), f"{vvp} not built"
        assert vvp.stat().st_mtime >= RTL.stat().st_mtime, f"{vvp} older than {RTL}"
    return VVP


def test_build(images):
    text = VVP[64].read_text()
    assert "devra_trim" in text


def test_synth():
    assert shutil.which("yosys"), "yosys not on PATH"
    out = make("rtl-synth")
    assert "cells" in out, out


# (SETTLE_CYCLES, MEAS_CYCLES, HOLDOFF_CYCLES): the defaults first
PARAMS = [(16, 2, 30), (4, 1, 5), (1, 1, 1), (4, 4, 12)]


@pytest.mark.parametrize("settle,meas,holdoff", PARAMS)
def test_unit_bench(tmp_path, settle, meas, holdoff):
    """Icarus self-checking bench: SAR result over 0..31.75 in quarter-LSB
    steps and 31.9 (code = ceil(target - 0.5) clamped to 0..31; err when
    target <= 1 or target > 31), reset value 16, fuse_en, start
    synchronisation and edges, err clearing, no unknown output after reset;
    each decision SETTLE clocks with the header on, MEAS clocks with hdr_off
    high before cmp_clk, cmp sampled at the end of the pulse (the bench's
    comparator shows the wrong answer for 60 ns, and always with the header
    on); the START rules: a START held high through reset, before bias_ok,
    inside the hold-off (deferred), bias_ok low and high again (the hold-off
    restarts), bias_ok low during a search (stopped: done, err, code 16), a
    START while fuse_en is high (refused with err), a START during a search
    (deferred: a second search follows)."""
    vvp = tmp_path / "tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "tb_devra_trim",
         "-P", f"tb_devra_trim.SETTLE={settle}", "-P", f"tb_devra_trim.MEAS={meas}",
         "-P", f"tb_devra_trim.HOLDOFF={holdoff}", "-o", str(vvp),
         str(TB), str(RTL)], tmp_path, 60)
    out = run(["vvp", "-n", str(vvp)], tmp_path, 60)
    fig = figures(out)
    for name in ("failures", "x_outputs", "searches", "checks", "search_clocks",
                 "bias_to_done_clocks", "reset_to_done_clocks", "two_searches_clocks"):
        assert name in fig, f"no '{name} =' line:\n{out[-3000:]}"
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert fig["failures"] == 0 and not fails, "\n".join(fails[:40])
    assert fig["x_outputs"] == 0, out[-3000:]
    assert fig["searches"] == 148
    assert fig["checks"] > 6000
    search = 6 * (settle + meas + 1)
    assert fig["search_clocks"] == 3 + search
    assert fig["bias_to_done_clocks"] == 3 + holdoff + search
    assert fig["reset_to_done_clocks"] == 5 + holdoff + search
    assert fig["two_searches_clocks"] == 4 + 2 * search


def smoke_run(tmp_path, vdd=None, settle64=False):
    deck = SMOKE.read_text()
    if vdd is not None:
        deck, n = re.subn(r"^\.param vdd=1\.2$", f".param vdd={vdd}", deck,
                          flags=re.MULTILINE)
        assert n == 1
    if settle64:
        subs = [(r"^\.param tw=13u$", ".param tw=41.5u"),
                (r"^let tw = 13u$", "let tw = 41.5u"),
                (r'vvp="devra_trim\.vvp"', 'vvp="devra_trim_settle64.vvp"')]
        for pat, rep in subs:
            deck, n = re.subn(pat, rep, deck, flags=re.MULTILINE)
            assert n == 1, pat
    (tmp_path / "smoke.sp").write_text(deck)
    shutil.copy(Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                tmp_path / ".spiceinit")
    env = dict(os.environ, ROOT=str(ROOT), PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    out = run(["ngspice", "-b", "smoke.sp"], tmp_path, 120, env)
    for bad in ("Error", "error:", "Unable to open", "mismatched XSPICE",
                "failed", "Time reversal", "time reversal"):
        assert bad not in out, f"ngspice printed '{bad}':\n{out[-4000:]}"
    return figures(out)


EXPECTED = {  # target: (code, err)
    "19p3": (19, 0),
    "30p8": (31, 0),
    "31p9": (31, 1),
    "0": (0, 1),
}


def check_smoke(fig, vdd):
    for name in ["code_reset", "vdd_v", "hdr_off_v", "search_us", "bias_us"] + [
            f"{q}_{t}" for t in EXPECTED for q in ("code", "done", "err")]:
        assert name in fig, f"no '{name} =' line from ngspice"
    assert fig["code_reset"] == pytest.approx(16, abs=0.01)
    assert fig["vdd_v"] == pytest.approx(vdd, abs=1e-6)
    assert fig["hdr_off_v"] == pytest.approx(vdd, abs=1e-3)   # high level is the rail
    for t, (code, err) in EXPECTED.items():
        assert fig[f"done_{t}"] == pytest.approx(1, abs=0.01), t
        assert fig[f"code_{t}"] == pytest.approx(code, abs=0.01), t
        assert fig[f"err_{t}"] == pytest.approx(err, abs=0.01), t


@pytest.mark.parametrize("vdd", [1.2, 1.08, 1.32])
def test_cosim_smoke(images, tmp_path, vdd):
    fig = smoke_run(tmp_path, vdd=vdd)
    check_smoke(fig, vdd)
    # START (50 ns before a clock edge) to done: 2.5 clocks to the search's
    # first edge, then 6 decisions of SETTLE_CYCLES + MEAS_CYCLES + 1 clocks at 100 ns
    assert fig["search_us"] == pytest.approx(0.25 + 11.4, abs=0.01)
    # the first START came before bias_ok: bias_ok's rise to done adds the
    # hold-off's 30 clocks
    assert fig["bias_us"] == pytest.approx(0.25 + 3.0 + 11.4, abs=0.01)


def test_cosim_settle64(images, tmp_path):
    """R4: the image with four times SETTLE_CYCLES gives the same codes."""
    fig = smoke_run(tmp_path, settle64=True)
    check_smoke(fig, 1.2)
    assert fig["search_us"] == pytest.approx(0.25 + 40.2, abs=0.01)
    assert fig["bias_us"] == pytest.approx(0.25 + 3.0 + 40.2, abs=0.01)
