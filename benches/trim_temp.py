"""The trim bench's post (R29): the bias at -40 and 85 C at the code that a
27 C trim fused.

A tester trims once, at room temperature, and fuses the code. After each run
of benches/trim.sp whose temperature is 27 C (every tt run, and the rows that
set temp = 27 at another corner), this reads the cells' current at the code
that run found, from a short transient of benches/tempread.sp (FUSE_EN high,
rails ramped from zero, never an operating point) at -40 C and at 85 C, on
the same models, corner and mismatch sample (signoff's header and cells).
Runs at other temperatures print nothing here: their trim is at that
temperature already. Exit 1 when the trim run gave no code, or a read fails.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

TARGET_MA = 10.0            # the tester's IREF, the cells' target
READ_TEMPS = {"m40": -40, "85": 85}
SETTLE_PCT = 0.2            # the read's late window against the 0.5 us before it


def trim_figures(log_text):
    """code, trim_err and tread of the trim run's log (its `name = number` lines)."""
    figures = runner.parse_figures(log_text)
    code, err, tread = runner.need(figures, "code", "trim_err", "tread", where="trim run.log")
    return int(round(code)), int(round(err)), int(round(tread))


def header_from_run(run_sp):
    """signoff's header as it stands in the trim run's deck: the lines after the
    title up to the cells' include (models, corner, options, .temp), and the
    corner's and the row's .param lines that follow the deck's .endc. A post
    of a plain deck has no header file of its own."""
    lines = run_sp.splitlines()
    try:
        cells = next(k for k, l in enumerate(lines) if re.match(r"^\.include\s+\"?cells\.spice", l, re.I))
        endc = max(k for k, l in enumerate(lines) if l.strip().lower() == ".endc")
    except (StopIteration, ValueError):
        raise BenchError("the trim run's deck has no cells include or no .endc") from None
    head = lines[1:cells]
    params = [l for l in lines[endc + 1:] if l.lower().startswith(".param")]
    if not any(l.lower().startswith(".temp") for l in head) or not params:
        raise BenchError("the trim run's deck has no .temp or no corner .param lines")
    return "\n".join(head + params) + "\n"


def read_deck(code, temp_c):
    """benches/tempread.sp at `code`, its temperature set after signoff's header."""
    text = runner.deck_text("tempread.sp", runner.code_bits(code, "f"))
    lines = text.splitlines()
    # header and cells are lines 2 and 3 (runner.deck_text); a later .temp wins
    lines.insert(3, f".temp {temp_c}")
    return "\n".join(lines) + "\n"


def body():
    temp = float(runner.env("SIGNOFF_TEMP"))
    if abs(temp - 27.0) > 0.01:
        print(f"trim_temp: run at {temp:g} C, not 27 C: no reads", file=sys.stderr)
        return {}
    wd = runner.workdir()
    log = wd / "run.log"
    if not log.is_file():
        raise BenchError(f"no trim log {log}")
    code, err, tread = trim_figures(log.read_text())
    if tread == 0:
        print("trim_temp: tread = 0 (a row that judges no read): no reads", file=sys.stderr)
        return {}
    header = wd / "header_post.spice"
    header.write_text(header_from_run((wd / "run.sp").read_text()))
    os.environ["SIGNOFF_HEADER"] = str(header)
    if err:
        raise BenchError(f"the 27 C trim ended with TRIM_ERR high (code {code}): nothing to fuse")
    out = {"fused_code": code}
    for name, t in READ_TEMPS.items():
        figures = runner.run_deck(f"tempread_{name}", read_deck(code, t))
        i_ma, settle = runner.need(figures, "i_cells_ma", "settle_pct", where=f"read at {t} C")
        if not settle <= SETTLE_PCT:
            raise BenchError(f"read at {t} C: the cells' current still moved {settle:.3f} % "
                             f"between its last two 0.5 us windows (at most {SETTLE_PCT} %)")
        out[f"i_{name}_ma"] = i_ma
        out[f"bias_{name}_err_pct"] = abs(i_ma - TARGET_MA) / TARGET_MA * 100
    return out


if __name__ == "__main__":
    runner.main(body)
