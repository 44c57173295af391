"""Shared pieces of DEVRA's command benches."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|[-+]?(?:nan|inf))\s*$", re.I)
# ngspice's words for a run that did not do its job. A "singular matrix"
# warning alone is not one: ngspice then steps gmin. A failed dynamic or true
# gmin stepping is not one either when ngspice goes on and completes the next
# stepping (a self-biased reference in the circuit often needs it); a failed
# source stepping, ngspice's last, is.
ERRORS = re.compile(r"^(Error|ERROR)|\berror:|Fatal error|simulation\(s\) aborted|"
                    r"could not find|no such vector|timestep too small|iteration limit|"
                    r"source stepping failed|no convergence|Unable to open|mismatched XSPICE",
                    re.IGNORECASE)


class BenchError(RuntimeError):
    """Any failure of a bench; main() turns it into exit 1."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def workdir():
    path = Path(env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def deck_text(bench, params=None, drop_control=False):
    """The plain deck benches/BENCH with signoff's header and cells included
    after its title, relative .include paths made absolute; params overrides
    `.param NAME=...` lines of the deck (same names only)."""
    src = ROOT / "benches" / bench
    lines = src.read_text().splitlines()
    out = [lines[0],
           f".include {env('SIGNOFF_HEADER')}",
           f".include {env('SIGNOFF_NETLIST')}"]
    params = dict(params or {})
    seen = set()
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m:
            path = (src.parent / m.group(1)).resolve()
            if not path.exists():
                raise BenchError(f"{src}: no file {path}")
            line = f".include {path}"
        m = re.match(r"^\.param\s+(\w+)\s*=", line, re.I)
        if m and m.group(1) in params:
            line = f".param {m.group(1)}={params[m.group(1)]}"
            seen.add(m.group(1))
        out.append(line.replace("$ROOT", str(ROOT)))
    missing = set(params) - seen
    if missing:
        raise BenchError(f"{src}: no .param line for {sorted(missing)}")
    return "\n".join(out) + "\n"


def run_deck(name, text, timeout=1800):
    """Run one deck with ngspice in SIGNOFF_DIR; return its figures (name = number)."""
    wd = workdir()
    deck = wd / f"{name}.sp"
    deck.write_text(text)
    log = wd / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=wd, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice timed out after {timeout} s") from exc
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    return judge_run(name, proc.returncode, proc.stdout, proc.stderr, log)


def parse_figures(text):
    """The `name = number` lines of an ngspice run's output."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line {line.strip()!r}") from None
    return figures


def judge_run(name, returncode, stdout, stderr, log=""):
    """An ngspice run's figures; BenchError on a non-zero exit or an error line."""
    bad = [l for l in (stdout + "\n" + stderr).splitlines() if ERRORS.search(l)]
    if returncode != 0 or bad:
        err = BenchError(f"{name}: ngspice failed (exit {returncode}): "
                         + "; ".join(bad[:5]) + f" (log {log})")
        err.returncode = returncode
        raise err
    return parse_figures(stdout)


def need(figures, *names, where=""):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{where}: figures missing from the run: {missing}")
    odd = [n for n in names if not math.isfinite(figures[n])]
    if odd:
        raise BenchError(f"{where}: figures not finite: {odd}")
    return [figures[n] for n in names]


def trim_code(bench="trim.sp", params=None):
    """Run the trim deck at this corner and return (code, its figures)."""
    figures = run_deck("trim", deck_text(bench, params))
    (code, faults) = need(figures, "code", "switch_faults", where="trim")
    if faults != 0:
        raise BenchError(f"trim: {int(faults)} DAC switch inputs did not follow their code bits")
    return int(round(code)), figures


def check_live(i_op_ma, trim, where):
    """An analysis after an operating point (.sp, .noise) must see the trimmed,
    live bias: the operating point's cell current within 2 % of the trim
    transient's (a self-biased reference can also rest at another state)."""
    (i_trim,) = need(trim, "i_cells_ma", where="trim")
    if not abs(i_op_ma - i_trim) <= 0.02 * i_trim:  # a NaN fails too
        raise BenchError(f"{where}: the operating point carries {i_op_ma:.3f} mA, the trimmed "
                         f"transient {i_trim:.3f} mA: the operating point is not the live one")


def code_bits(code, prefix="c"):
    """The deck parameters of a 5-bit code, 0 or 1 each: {prefix4: bit 4, ...,
    prefix0: bit 0} (c4..c0 of at_code.inc, f4..f0 of startup.sp's fuses)."""
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise BenchError(f"code {code!r} is not a 5-bit code")
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(5)}


def check_at_code(figures, code, trim, where):
    """R6 for an analysis at the trim's code: the code the deck read back from
    its code pins (code_used) is the trim's, and its operating point is the
    live one (check_live on i_cells_op_ma). Returns the operating point's
    cell current in mA."""
    (code_used, i_op) = need(figures, "code_used", "i_cells_op_ma", where=where)
    if int(round(code_used)) != code:
        raise BenchError(f"{where}: code_used {code_used:g} differs from the trim's code {code} (R6)")
    check_live(i_op, trim, where)
    return i_op


def run_at_code(name, bench, code, trim):
    """The plain deck benches/BENCH (with at_code.inc's .param c4..c0) at the
    trim's code, judged by check_at_code; its figures."""
    figures = run_deck(name, deck_text(bench, code_bits(code)))
    check_at_code(figures, code, trim, name)
    return figures


def main(body):
    """Run body(); print its figures; exit 1 with a message on any failure."""
    try:
        figures = body()
        odd = [k for k, v in figures.items() if not math.isfinite(v)]
        if odd:
            raise BenchError(f"figures not finite: {odd}")
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
