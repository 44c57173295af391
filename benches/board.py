"""The board's tolerance (R30): the sp bench at every corner in a copy of the tree
with one board part changed, and a table of its rows against their limits.

    python3 benches/board.py esl  --run NAME [--corners tt ss_hot ...]
    python3 benches/board.py pads --run NAME [--corners ...]

esl:  both coupling capacitors' ESL doubled (LIN, LOUT), their mounting pads
      left as written. synth.py sizes the pads from the ESL (C_mount =
      ESL/(2 K^2), a 50 ohm pi); here they do not follow it, so the run changes
      one thing and the part is a pi of sqrt(ESL/(2 C_pad)) = 71 ohm.
pads: the four mounting pads' capacitance doubled (CMINa, CMINb, CMOUTa,
      CMOUTb), the ESL left as written: a 35 ohm pi.

The copy (build/board/VARIANT/tree) holds the tree's files and its build
outputs that the benches use (netlists, layout, Icarus images), times kept,
and is brought up to date with make there; the change goes into its
spice/lines_rf.sp and lines_bias.sp only, each changed line checked against
the element it must be, and written down as change.diff. The sources are
never edited. Each corner is one `signoff sim signoff/devra.toml sp --corner C`
in the copy. The table (build/board/VARIANT/table.md, result.json) holds every
row of signoff/devra.limits.toml and signoff/devra.toml whose figure is the
sp bench's, read from those files, at each corner run, and whether it holds;
then the sp bench's figures that no row judges. Exit 1 when a corner printed
no figures, or a row's figure is missing: a run that could not judge is never
a pass. A row that misses is the run's result, not a failure of the run.
"""
import argparse
import difflib
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "synth"))
import coupling  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
# the tree's files as they are now (tracked and untracked, not ignored): the
# planted-slip runs' own list, so both copy the same files
from catch import tree_files  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
VIEWS = ["spice/lines_rf.sp", "spice/lines_bias.sp"]
# build outputs that the sp bench needs; make brings the rest up to date
BUILD_COPY = ["netlist", "xschem", "layout", "rtl"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|[-+]?(?:nan|inf))\s*$", re.I)
# the sp bench's bookkeeping, not figures of the circuit
NOT_FIGURES = {"code_used", "trim_code"}

VARIANTS = {
    "esl": {
        "title": "both coupling capacitors' ESL doubled",
        "elements": ["LIN", "LOUT"],
        "factor": 2.0,
        "what": ("LIN and LOUT (each coupling capacitor's ESL) doubled; the mounting pads "
                 "(CMINa/b, CMOUTa/b) stay as written. In synth.py the pads follow the ESL "
                 "(C_mount = ESL/(2 K^2), a 50 ohm pi); here they do not, so that the run "
                 "changes one thing"),
    },
    "pads": {
        "title": "the coupling capacitors' mounting pads doubled",
        "elements": ["CMINa", "CMINb", "CMOUTa", "CMOUTb"],
        "factor": 2.0,
        "what": ("CMINa, CMINb, CMOUTa and CMOUTb (the mounting pads at both ends of each "
                 "coupling capacitor) doubled; the ESL stays as written"),
    },
}


class BoardError(RuntimeError):
    pass


def num(text):
    return float(text)


def fmt(x):
    return "%.5g" % x


# ------------------------------------------------------------------ the copy
def copy_tree(dst):
    if dst.exists():
        shutil.rmtree(dst)
    for f in tree_files():
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dst / f)
    for sub in BUILD_COPY:
        src = ROOT / "build" / sub
        if src.is_dir():
            shutil.copytree(src, dst / "build" / sub, symlinks=True)


def make_copy(tree, log):
    """The copy's netlists, layout and Icarus images, by its own make (up to
    date when the tree's build was copied)."""
    p = subprocess.run(["make", "-s", "netlists", "rtl", "layout"], cwd=tree,
                       capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BoardError(f"make in the copy failed: {log}")


def elements_of(text):
    """name -> (line index, fields) of the element lines inside .subckt lines."""
    out = {}
    inside = False
    for i, line in enumerate(text.splitlines()):
        low = line.lower()
        if low.startswith(".subckt lines"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
        if inside and line and line[0] not in "*.+":
            f = line.split()
            if f[0] in out:
                raise BoardError(f"element {f[0]} written twice")
            out[f[0]] = (i, f)
    return out


def part(text):
    """Cin's and Cout's elements as the view writes them."""
    el = elements_of(text)

    def val(name):
        if name not in el:
            raise BoardError(f"no element {name} in the view")
        return num(el[name][1][3])
    return {t: {"c": val("C" + t), "esr": val("R" + t), "esl": val("L" + t),
                "pad_a": val("CM%sa" % t), "pad_b": val("CM%sb" % t)}
            for t in ("IN", "OUT")}


def change_view(path, variant):
    """The variant's change in one view: each of its elements present once,
    inside the subckt, its value multiplied by the factor; nothing else."""
    v = VARIANTS[variant]
    text = path.read_text()
    lines = text.splitlines()
    el = elements_of(text)
    olds = set()
    for name in v["elements"]:
        if name not in el:
            raise BoardError(f"{path}: no element {name}")
        i, f = el[name]
        if len(f) != 4:
            raise BoardError(f"{path}: {name} is not 'name node node value': {lines[i]!r}")
        old = num(f[3])
        olds.add(old)
        f = f[:3] + [fmt(v["factor"] * old)]
        lines[i] = " ".join(f)
    if len(olds) != 1:
        raise BoardError(f"{path}: {v['elements']} do not share one value ({sorted(olds)})")
    new = "\n".join(lines) + ("\n" if text.endswith("\n") else "")
    changed = [a for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    if len(changed) != len(v["elements"]):
        raise BoardError(f"{path}: {len(changed)} lines changed, expected {len(v['elements'])}")
    path.write_text(new)
    return text, new


def apply_change(tree, variant, out):
    diffs = []
    for view in VIEWS:
        old, new = change_view(tree / view, variant)
        diffs += difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                      "a/" + view, "b/" + view, n=0)
    (out / "change.diff").write_text("".join(diffs))
    before = part((ROOT / VIEWS[0]).read_text())
    after = part((tree / VIEWS[0]).read_text())
    return before, after


def part_figures(p):
    """The stated IL and RL of Cin and Cout as elements p hold them."""
    out = {}
    for t, e in p.items():
        if e["pad_a"] != e["pad_b"]:
            raise BoardError(f"C{t}'s pads differ: {e['pad_a']} and {e['pad_b']}")
        fig = coupling.figures(e["c"], e["esr"], e["esl"], e["pad_a"])
        out["C" + t.lower()] = {"band": fig["band"], "hf": fig["hf"],
                                "esl": e["esl"], "esr": e["esr"], "pad": e["pad_a"], "c": e["c"],
                                "z_pi": math.sqrt(e["esl"] / (2 * e["pad_a"]))}
    return out


# ------------------------------------------------------------------ the runs
def run_corner(tree, corner, out):
    """One corner of the sp bench in the copy; its figures (name -> value)."""
    sim = Path("build") / "signoff" / f"board_sp_{corner}"
    cmd = ["signoff", "sim", "signoff/devra.toml", "sp", "--corner", corner, "--out", str(sim)]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=tree, capture_output=True, text=True)
    (out / f"sim_{corner}.log").write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    log = tree / sim / "spec" / "sp" / corner / "command.log"
    figs = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            m = FIGURE.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
    s2p = tree / sim / "spec" / "sp" / corner / "devra.s2p"
    if s2p.is_file():
        shutil.copy2(s2p, out / f"devra_{corner}.s2p")
    return {"figures": figs, "rc": p.returncode, "minutes": round((time.time() - t0) / 60, 1),
            "log": str(log.relative_to(ROOT)) if log.is_file() else None}


# ------------------------------------------------------------------ the rows
def load_toml(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def sp_rows(tree):
    """Every [[spec]] row whose figure is the sp bench's, from devra.toml and
    the files it includes, in their order."""
    cfg = tree / "signoff" / "devra.toml"
    data = load_toml(cfg)
    inc = data.get("include")
    rows = []
    for p in ([inc] if isinstance(inc, str) else inc or []):
        rows += [dict(r, source=p) for r in load_toml(tree / p).get("spec", [])]
    rows += [dict(r, source="signoff/devra.toml") for r in data.get("spec", [])]
    return [r for r in rows if r.get("figure", "").startswith("sp.")]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def holds(row, value):
    if value is None or math.isnan(value):
        return None
    ok = True
    if "min" in row:
        ok &= value >= row["min"]
    if "max" in row:
        ok &= value <= row["max"]
    return bool(ok)


def judge(rows, runs, corners):
    """Each row at each corner run: value, holds (True/False/None: not judged)
    and why not judged; the missing figures."""
    out, missing = [], []
    for row in rows:
        key = row["figure"].split(".", 1)[1]
        cells = {}
        for c in corners:
            if row.get("corners") and c not in row["corners"]:
                cells[c] = {"value": None, "holds": None, "note": "no row at this corner"}
                continue
            if row.get("at") or row.get("samples"):
                cells[c] = {"value": None, "holds": None,
                            "note": "the row sweeps %s: not run here" % ("at" if row.get("at") else "samples")}
                missing.append(f"{row['name']} at {c} (its sweep is not run)")
                continue
            v = runs[c]["figures"].get(key)
            if v is None:
                missing.append(f"{row['name']} at {c} (no {key} printed)")
            cells[c] = {"value": v, "holds": holds(row, v), "note": "" if v is not None else "no figure"}
        out.append({"name": row["name"], "figure": row["figure"], "limit": limit_text(row),
                    "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                    "stretch": bool(row.get("stretch")), "source": row["source"], "cells": cells})
    return out, missing


def vfmt(v):
    if v is None:
        return ""
    if float(v).is_integer() and abs(v) < 1e5:
        return str(int(v))
    a = abs(v)
    if a >= 1e5:
        return "%.4g" % v
    if a >= 100:
        return "%.1f" % v
    if a >= 10:
        return "%.2f" % v
    return "%.4g" % v


def table_md(res):
    corners = res["corners"]
    L = [f"# Board tolerance run {res['run']}: {res['title']}", "",
         f"Change (in a copy of the tree at {res['commit']}): {res['what']}.", "",
         "The part as changed, from the element lines (synth/coupling.py, series in 50 ohm;"
         " insertion loss at most, return loss at least):", "",
         "| part | C | ESL | pads (each end) | pi sqrt(ESL/(2 C_pad)) | 10 MHz to 40 GHz | from 1 GHz |",
         "|---|---|---|---|---|---|---|"]
    for name in ("Cin", "Cout"):
        for tag, p in (("as written", res["part_before"][name]), ("this run", res["part_after"][name])):
            L.append(f"| {name}, {tag} | {fmt(p['c'])} F | {fmt(p['esl'])} H | {fmt(p['pad'])} F | "
                     f"{p['z_pi']:.1f} ohm | "
                     f"{p['band'][0]:.3f} dB, {p['band'][1]:.1f} dB | {p['hf'][0]:.3f} dB, {p['hf'][1]:.1f} dB |")
    L += ["", "Rows of the sp bench (limits read from signoff/devra.limits.toml and signoff/devra.toml);"
          " a cell is the corner's value, marked (misses) where the row does not hold:", "",
          "| row | figure | limit | " + " | ".join(corners) + " | holds |",
          "|---|---|---|" + "---|" * len(corners) + "---|"]
    for r in res["rows"]:
        cells, verdict = [], []
        for c in corners:
            x = r["cells"][c]
            if x["value"] is None:
                cells.append(x["note"])
            else:
                cells.append(vfmt(x["value"]) + ("" if x["holds"] else " (misses)"))
            if x["holds"] is False:
                verdict.append(c)
        judged = [c for c in corners if r["cells"][c]["holds"] is not None]
        state = ("misses at " + ", ".join(verdict)) if verdict else (
            "holds at " + ("every corner" if len(judged) == len(CORNERS) else ", ".join(judged) or "none"))
        if r["stretch"]:
            state += " (stretch)"
        L.append(f"| {r['name']} | {r['figure']} | {r['limit']} | " + " | ".join(cells) + f" | {state} |")
    if res["unjudged"]:
        L += ["", "Figures the sp bench printed that no row judges:", "",
              "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for k in res["unjudged"]:
            L.append(f"| sp.{k} | " + " | ".join(vfmt(res["runs"][c]["figures"].get(k)) for c in corners) + " |")
    L += ["", "Runs (each `signoff sim signoff/devra.toml sp --corner C` in the copy):", ""]
    for c in corners:
        r = res["runs"][c]
        L.append(f"- {c}: exit {r['rc']}, {r['minutes']} min, trimmed code "
                 f"{vfmt(r['figures'].get('code_used'))}")
    not_run = [c for c in CORNERS if c not in corners]
    if not_run:
        L.append(f"- not run: {', '.join(not_run)}")
    if res["missing"]:
        L += ["", "Not judged (the run fails): " + "; ".join(res["missing"])]
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("variant", choices=sorted(VARIANTS))
    ap.add_argument("--run", required=True, help="the run's name in the list of runs")
    ap.add_argument("--corners", nargs="+", default=CORNERS)
    a = ap.parse_args()
    bad = [c for c in a.corners if c not in CORNERS]
    if bad:
        raise BoardError(f"unknown corners {bad}: {CORNERS}")
    corners = [c for c in CORNERS if c in a.corners]
    out = ROOT / "build" / "board" / a.variant
    tree = out / "tree"
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob("*"):
        if f.is_file():
            f.unlink()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"
    copy_tree(tree)
    make_copy(tree, out / "make.log")
    before, after = apply_change(tree, a.variant, out)
    print(f"board {a.variant} ({a.run}): change in the copy {tree.relative_to(ROOT)}:")
    print((out / "change.diff").read_text(), end="")
    runs = {}
    for c in corners:
        print(f"board {a.variant}: sp at {c} from {time.strftime('%H:%M:%S', time.gmtime())} UTC", flush=True)
        runs[c] = run_corner(tree, c, out)
    rows = sp_rows(tree)
    judged, missing = judge(rows, runs, corners)
    for c in corners:
        if not runs[c]["figures"]:
            missing.append(f"{c}: the sp bench printed no figures (exit {runs[c]['rc']}, {out / f'sim_{c}.log'})")
    keys = sorted({k for c in corners for k in runs[c]["figures"]}
                  - {r["figure"].split(".", 1)[1] for r in rows} - NOT_FIGURES)
    res = {"run": a.run, "variant": a.variant, "title": VARIANTS[a.variant]["title"],
           "what": VARIANTS[a.variant]["what"], "commit": commit, "corners": corners,
           "part_before": part_figures(before), "part_after": part_figures(after),
           "rows": judged, "unjudged": keys, "runs": runs, "missing": missing}
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    text = table_md(res)
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"board {a.variant}: {out.relative_to(ROOT)}/table.md, result.json")
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BoardError as exc:
        print(f"board: {exc}", file=sys.stderr)
        sys.exit(1)
