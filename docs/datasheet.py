"""Writes docs/datasheet.md and its plots from the reports of the last signoff runs."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONFIGS = ["devra", "core", "dacref"]

# where each bench's figures come from
SOURCE = {
    "sp": "extracted core",
    "noise": "extracted core",
    "trim": "extracted core",
    "startup": "extracted core",
    "rail": "extracted core",
    "sense": "schematic (sense)",
    "model": "model against the extracted core",
    "logic": "RTL (Icarus, d_cosim around the model)",
    "flow": "flow (OpenROAD)",
    "core_mirror": "extracted core (core.toml)",
    "dacref": "schematic (dacref.toml)",
}

PINS = [
    ("RFIN", "in", "RF, DC at the bases (about 0.9 V)", "50 ohm input; DC-coupled on the die: the board's coupling capacitor (Board)"),
    ("RFOUT", "out", "RF, DC at the collectors (about 1.2 V)", "50 ohm output; DC-coupled on the die: the board's coupling capacitor (Board)"),
    ("CM", "board", "the collectors' DC", "the collector line's middle node: the board's choke to IREF/SENSE"),
    ("VBIAS", "board", "about 0.9 V", "the vbias buffer's output and the base line's termination: the board's decoupling capacitor"),
    ("VCC", "supply", "1.08..1.32 V", "core rail: gain cells through the header, comparator, logic"),
    ("VDDH", "supply", "3.0..3.6 V", "bias rail: DAC, its reference, level shifters"),
    ("VSS", "ground", "", ""),
    ("IREF", "in", "VCC + 0.15 V max", "SENSE, the choke's top and RTC's DC return: the tester's 10 mA in trim, open in use"),
    ("TRIM_CLK", "in", "VCC logic", "10 MHz during a trim; may stop afterwards"),
    ("TRIM_START", "in", "VCC logic", "a rising edge starts a search (synchronised); START must still be high at the third "
     "TRIM_CLK rising edge after RST_N rises, or rise later"),
    ("RST_N", "in", "VCC logic", "asynchronous reset, active low; code 16"),
    ("FUSE4..FUSE0", "in", "VCC logic", "the fused code"),
    ("FUSE_EN", "in", "VCC logic", "1: code = FUSE, search held idle (acts at once, in reset too)"),
    ("CODE4..CODE0", "out", "VCC logic", "the code in use, to be fused after a trim"),
    ("TRIM_DONE", "out", "VCC logic", "search finished, CODE held"),
    ("TRIM_ERR", "out", "VCC logic", "with TRIM_DONE: all five decisions went one way (IREF missing or out of range)"),
]


# the board's tolerance runs (benches/board.py): folder under --board, title
BOARD_RUNS = [("esl", "make board-esl"), ("pads", "make board-pads")]
CPL_CLASS = "broadband (ultra-wideband) multilayer capacitor"


def coupling_parts():
    """Cin's and Cout's elements in the committed RF view, with the insertion
    and return loss they give (synth/coupling.py, benches/board.py)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import board  # noqa: E402
    return board.part_figures(board.part((ROOT / "spice" / "lines_rf.sp").read_text()))


def part_text(p):
    return (f"{p['c'] * 1e9:g} nF, ESR {p['esr']:g} ohm, ESL {p['esl'] * 1e9:g} nH on pads of "
            f"{p['pad'] * 1e15:g} fF at each end")


def board_parts():
    """The board's parts: the lines' netlists hold them (synth/synth.py)."""
    cp = coupling_parts()
    cin, cout = cp["Cin"], cp["Cout"]
    return [
        ("coupling capacitor", "RFIN",
         f"{part_text(cin)}: a {CPL_CLASS}, series on the board's 50 ohm line; insertion loss at most "
         f"{cin['band'][0]:.3f} dB, return loss at least {cin['band'][1]:.1f} dB from 10 MHz to 40 GHz",
         "the low corner (below 1 MHz); 3.3 nF since the vbias buffer (R31), which charges it at power-up "
         "through RTB (the start-up rows)"),
        ("coupling capacitor", "RFOUT",
         f"{part_text(cout)}: the same class; insertion loss at most {cout['band'][0]:.3f} dB, return loss "
         f"at least {cout['band'][1]:.1f} dB from 10 MHz to 40 GHz",
         "the low corner; charges from VCC through the choke"),
    ] + BOARD


# the board's other parts: the lines' netlists hold them (synth/synth.py)
BOARD = [
    ("choke", "CM to IREF/SENSE", "about 11 uH broadband conical choke, self-resonance of its tip above 40 GHz, "
     "DC resistance at most 0.5 ohm, |Z| at least 500 ohm from 10 MHz to 40 GHz",
     "the collectors' DC and the low corner (0.36 MHz against 25 ohm)"),
    ("decoupling capacitor", "VBIAS", "1 nF in series with 2 ohm (ESR and a resistor), within 1 nH",
     "the base line's termination below 0.1 GHz; larger slows the trim (R4) and the start-up"),
    ("reference", "IREF", "10 mA, compliance VCC + 0.15 V (tester)", "the trim"),
]

# what the rows do not show, written down with the run that shows it
LIMITS = [
    "- The low end: vbias is the buffered replica's output (R31), 0.13 to 0.62 ohm",
    "  at 100 kHz on the extracted core (the model bench's points, this run), so the",
    "  base line is terminated from DC; rows from 2 MHz (shelf, S11, flatness) hold",
    "  at every corner. The model",
    "  holds vbias as R + sL fitted at 100 kHz, 20 and 200 MHz and is less damped",
    "  there than the transistors: its 25 Gb/s long-run eye is the pessimistic one",
    "  (run CE8). The long-run eye on transistors (a 4.3 us transient of the RF view)",
    "  has not been run.",
    "- The off-die parts are stated parts of their datasheet classes (synth/synth.py),",
    "  not measured ones; the RF pads and their bumps are not modelled.",
    "- The sense block and the comparator are schematics with estimated wire loads;",
    "  wire resistance, thermal coupling, antenna and density are not checked on the",
    "  drawn core.",
    "- The routed trim logic alone breaks the kit's chip-wide density rules (13",
    "  items with the flow's metal fill, runs BF12, BF13; the chip's fill is the",
    "  kit filler's, inside the seal ring: docs/flow.md); it has no LVS (the flow's",
    "  `make lvs` fails as installed) and no gate-level simulation.",
    "- The trim yield (run TY1) is of the model's linear DAC over the kit's global",
    "  process statistics at tt; of its 100 samples two had no operating point for",
    "  the bias bench and one timed out: counted as not run, not as passes.",
    "- The model's capacitances and poles keep their fit at the corner in the",
    "  VDDH and temperature sweep; only the bias current and V_T follow.",
]


def flatness_limits(build, run):
    """The flatness budget and the 20 GHz stretch margin, from this run's values."""
    values = values_of(build, "devra")
    flat = {r["where"]: float(r["value"]) for r in values["flatness"]}
    f20 = {r["where"]: float(r["value"]) for r in values["flatness_20g"]}
    c, v = max(flat.items(), key=lambda kv: kv[1])
    c20, v20 = max(f20.items(), key=lambda kv: kv[1])
    return [f"- Flatness after extraction is +-{v:.2f} dB at {c} against the plan's +-0.9 dB",
            f"  budget (the limit, +-1.5 dB, is met); the 20 GHz stretch row is met at {c20}",
            f"  by {1 - v20:.4f} dB (run {run})."]


class Missing(RuntimeError):
    pass


def load_toml(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def rows_of(cfg):
    """The [[spec]] rows of a configuration and its included files, in order."""
    path = ROOT / "signoff" / f"{cfg}.toml"
    data = load_toml(path)
    rows = []
    inc = data.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        rows += load_toml(ROOT / p).get("spec", [])
    rows += data.get("spec", [])
    return rows


def values_of(build, cfg):
    path = build / cfg / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"no {path}: run `signoff run signoff/{cfg}.toml` first")
    out = defaultdict(list)
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            out[rec["row"]].append(rec)
    return out


def report_of(build, cfg):
    path = build / cfg / "report.json"
    if not path.is_file():
        raise Missing(f"no {path}")
    return json.loads(path.read_text())


def fmt(x):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return ""
    a = abs(x)
    if float(x).is_integer() and a < 1e6:
        return str(int(x))
    if a >= 100:
        return f"{x:.1f}"
    if a >= 0.01:
        return f"{x:.4g}" if a < 10 else f"{x:.2f}"
    return f"{x:.2g}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def worst(row, values):
    """The worst of a row's values: the one nearest its limit (either bound of a band)."""
    def margin(v):
        m = []
        if "min" in row:
            m.append(v - row["min"])
        if "max" in row:
            m.append(row["max"] - v)
        return min(m)
    return min(values, key=margin)


def corner_cell(row, recs, corner):
    vals = []
    for r in recs:
        where = r["where"].split()
        if where and where[0] == corner:
            try:
                vals.append(float(r["value"]))
            except ValueError:
                return "unread"
    if not vals:
        return ""
    if len(vals) == 1:
        return fmt(vals[0])
    return f"{fmt(worst(row, vals))} (worst of {len(vals)})"


def table_states(build, cfg):
    """signoff's own status words of each row, from its spec/table.md, by the row's about text."""
    path = build / cfg / "spec" / "table.md"
    if not path.is_file():
        raise Missing(f"no {path}")
    out = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) == 8:
            out[cells[0].replace("\\|", "|")] = cells[7]
    return out


def status_of(report, name):
    for item in report["checks"].get("spec", {}).get("items", []):
        if item["name"] == name:
            return item["status"], item.get("text", "")
    return "not run", ""


def pending_rows():
    path = ROOT / "signoff" / "pending"
    rows = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, why = line.partition(" ")
            rows.append((key, why.strip()))
    return rows


def row_table(build):
    out = ["| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | source | state |",
           "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for cfg in CONFIGS:
        values = values_of(build, cfg)
        report = report_of(build, cfg)
        words = table_states(build, cfg)
        for row in rows_of(cfg):
            name = row["name"]
            bench = row["figure"].split(".")[0]
            recs = values.get(name, [])
            status, text = status_of(report, name)
            state = words.get(row.get("about", ""), {"pass": "met", "fail": "not met"}.get(status, status))
            if not state.startswith("met"):
                misses.append((cfg, name, text or state))
            cells = [corner_cell(row, recs, c) for c in CORNERS]
            label = name + (f", {cfg}.toml" if cfg != "devra" else "")
            out.append(f"| {label} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells)
                       + f" | {SOURCE.get(bench, bench)} | {state} |")
    return out, misses


def command_figures(build, bench, corner):
    """Every `name = value` line that a command bench printed at a corner."""
    log = build / "devra" / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise Missing(f"no {log}")
    figs = {}
    for line in log.read_text().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def read_touchstone(path):
    sys.path.insert(0, str(ROOT / "benches"))
    import sp  # noqa: E402
    return sp.read_touchstone(path)


def plot_sparams(build, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for i, corner in enumerate(CORNERS):
        path = build / "devra" / "spec" / "sp" / corner / "devra.s2p"
        if not path.is_file():
            raise Missing(f"no {path}")
        f, s = read_touchstone(path)
        g = f / 1e9
        sel = g <= 30
        db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
        axes[0].plot(g[sel], db(s[sel, 1, 0]), color=f"C{i}", label=corner)
        axes[1].plot(g[sel], db(s[sel, 0, 0]), color=f"C{i}", label=f"S11 {corner}")
        axes[1].plot(g[sel], db(s[sel, 1, 1]), "--", color=f"C{i}", label=f"S22 {corner}")
    axes[0].set(xlabel="GHz", ylabel="S21 (dB)", ylim=(0, 14))
    axes[1].set(xlabel="GHz", ylabel="S11, S22 (dB)", ylim=(-40, 0))
    for ax in axes:
        ax.axvspan(1, 18, color="0.93")
        ax.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def plot_lowend(build, png, run):
    """S21, S11 and S22 from 10 kHz to 60 GHz on a log axis at every corner,
    from the sp bench's Touchstone files (its low sweep and the band's)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.0))
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    for i, corner in enumerate(CORNERS):
        path = build / "devra" / "spec" / "sp" / corner / "devra.s2p"
        if not path.is_file():
            raise Missing(f"no {path}")
        f, s = read_touchstone(path)
        if f[0] > 10e3 * 1.001 or f[-1] < 60e9 * 0.999:
            raise Missing(f"{path} does not cover 10 kHz to 60 GHz ({f[0]:g} to {f[-1]:g} Hz)")
        axes[0].plot(f, db(s[:, 1, 0]), color=f"C{i}", lw=1, label=corner)
        axes[1].plot(f, db(s[:, 0, 0]), color=f"C{i}", lw=1, label=corner)
        axes[2].plot(f, db(s[:, 1, 1]), color=f"C{i}", lw=1, label=corner)
    for ax, name, lim in zip(axes, ("S21", "S11", "S22"), ((-10, 15), (-40, 0), (-40, 0))):
        ax.set_xscale("log")
        ax.set(xlabel="Hz", ylabel=f"{name} (dB)", xlim=(10e3, 60e9), ylim=lim)
        ax.axvspan(10e6, 1e9, color="0.96")        # the low rows' band
        ax.axvspan(1e9, 18e9, color="0.90")        # the band
        ax.grid(True, which="major", lw=0.3)
    for ax in axes[1:]:
        ax.axhline(-7, color="0.4", lw=0.6, ls=":")
    axes[0].legend(fontsize=7, loc="lower right")
    fig.suptitle(f"DEVRA, the low end at the four corners (run {run}; shaded: 10 MHz-1 GHz, 1-18 GHz)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def board_run(folder):
    """The result of a board tolerance run (benches/board.py), or None."""
    path = folder / "result.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def board_section(board_dir):
    """The coupling capacitors' class and the tolerance that the board runs give."""
    cp = coupling_parts()
    L = ["### The coupling capacitors' class and the board's tolerance", "",
         f"Each coupling capacitor is a {CPL_CLASS}, mounted series on the board's",
         "50 ohm line on its own pads; a general-purpose chip capacitor (ESL near",
         "0.4 nH, a 0.45 rad section of 100 ohm at 18 GHz) is not of this class. As",
         "the lines' netlists model it (synth/coupling.py from their element lines, in",
         "a 50 ohm system), a part must meet (insertion loss at most, return loss at",
         "least):", "",
         "| part | as modelled | 10 MHz to 40 GHz | 1 to 40 GHz |", "|---|---|---|---|"]
    for name in ("Cin", "Cout"):
        p = cp[name]
        L.append(f"| {name} | {part_text(p)} | {p['band'][0]:.3f} dB, {p['band'][1]:.1f} dB | "
                 f"{p['hf'][0]:.3f} dB, {p['hf'][1]:.1f} dB |")
    L += ["", "The rows' tolerance to the part: the sp bench at every corner in a copy of",
          "the tree with one change (outside CI, benches/board.py; the copy's parts as",
          "changed give the figures in each run's heading).", ""]
    sys.path.insert(0, str(ROOT / "benches"))
    import board  # noqa: E402
    for variant, target in BOARD_RUNS:
        res = board_run(board_dir / variant)
        if res is None:
            where = board_dir / variant / "result.json"
            where = where.relative_to(ROOT) if where.is_relative_to(ROOT) else where
            L += [f"#### {board.VARIANTS[variant]['title'][0].upper() + board.VARIANTS[variant]['title'][1:]}: not run yet", "",
                  f"Not run yet: `{target} RUN=<name>` writes {where}, from which",
                  "this table is filled; no figure stands here without it.", ""]
            continue
        a = res["part_after"]
        worst_il = max(a[n]["band"][0] for n in a)
        worst_rl = min(a[n]["band"][1] for n in a)
        misses = [(r["name"], c) for r in res["rows"] for c in res["corners"]
                  if r["cells"][c]["holds"] is False]
        hard = [(n, c) for n, c in misses if not next(r for r in res["rows"] if r["name"] == n)["stretch"]]
        not_run = [c for c in CORNERS if c not in res["corners"]]
        L += [f"#### {res['title'][0].upper() + res['title'][1:]} (run {res['run']}, `{target}`)", "",
              f"{res['what']}. The parts so changed: insertion loss at most {worst_il:.3f} dB,",
              f"return loss at least {worst_rl:.1f} dB from 10 MHz to 40 GHz (Cin "
              f"{a['Cin']['z_pi']:.0f} ohm pi).", ""]
        if res.get("missing"):
            L += ["The run did not judge every row: " + "; ".join(res["missing"]) + ".", ""]
        verdict = ("every sp row holds at the corners run" if not misses else
                   "misses: " + ", ".join(f"{n} at {c}" for n, c in misses)
                   + ("" if hard else " (stretch rows only)"))
        L += [f"Corners run: {', '.join(res['corners'])}; {verdict}."
              + (f" Not run yet at {', '.join(not_run)}: no figure there." if not_run else ""), "",
              "| row | figure | limit | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
        for r in res["rows"]:
            cells = []
            for c in CORNERS:
                x = r["cells"].get(c)
                if x is None:
                    cells.append("not run yet")
                elif x["value"] is None:
                    cells.append(x["note"])
                else:
                    cells.append(fmt(x["value"]) + ("" if x["holds"] else " (misses)"))
            label = r["name"] + (" (stretch)" if r["stretch"] else "")
            L.append(f"| {label} | {r['figure']} | {r['limit']} | " + " | ".join(cells) + " |")
        L.append("")
    return L


def trim_wave_dir(build):
    base = build / "devra" / "spec" / "trim"
    for name in ("tt", "tt_vddh_3.3", "tt_vddh_3.0"):
        if (base / name / "trim_wave.dat").is_file():
            return base / name
    raise Missing(f"no trim_wave.dat of a tt run under {base}")


def plot_trim(build, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.loadtxt(trim_wave_dir(build) / "trim_wave.dat")
    t = d[:, 0] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t, d[:, 1] * 1e3)
    axes[0].axhline(10, color="0.5", lw=0.5)
    axes[0].set(ylabel="cells (mA)")
    axes[1].plot(t, d[:, 2], label="SENSE")
    axes[1].plot(t, d[:, 3] * 0.1 + 1.0, label="header off (trim_en / 10 + 1 V)")
    axes[1].set(ylabel="V")
    axes[1].legend(fontsize=7)
    axes[2].step(t, d[:, 5], where="post", label="CODE")
    axes[2].plot(t, d[:, 4] * 10, label="TRIM_DONE (V) x 10")
    axes[2].set(ylabel="code", xlabel="us")
    axes[2].legend(fontsize=7)
    for ax in axes:
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def cid_runs(dirs):
    """{corner: {rate tag: (the run's cid.json, its folded eye)}} of the model
    bench's long-run eyes (cid10/, cid25/ in each corner's run folder) under
    the folders `dirs`, in CORNERS' order; Missing if none is there."""
    out = {}
    for corner in CORNERS:
        for d in dirs:
            rates = {}
            for tag in ("10", "25"):
                f = Path(d) / corner / f"cid{tag}"
                if (f / "cid.json").is_file() and (f / "cid_eye.npz").is_file():
                    rates[tag] = (json.loads((f / "cid.json").read_text()), np.load(f / "cid_eye.npz"))
            if len(rates) == 2:
                out[corner] = rates
                break
    if not out:
        raise Missing(f"no long-run eye (cid10/, cid25/ of a model bench run) under {', '.join(map(str, dirs))}")
    return out


def plot_cid_eye(dirs, png, run):
    """docs/eye_cid.png: the long-run (CID) eyes of the model bench's runs
    under `dirs`, 10 Gb/s above 25 Gb/s, a column a corner, and below them
    each judged run's level at the eye's best phase, bit by bit, against its
    level at bit 4 (the wander) in % of the swing; and the table of their
    figures (markdown lines)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = cid_runs(dirs)
    fig, axes = plt.subplots(3, len(runs), figsize=(2.6 * len(runs) + 0.4, 6.6), squeeze=False)
    rows = ["| corner, rate | code | slowest coupling (us) | judged from (us after the hold) | swing (mV) "
            "| eye height | wander (largest of 3 + 3 runs) |", "|---|---|---|---|---|---|---|"]
    for j, (corner, rates) in enumerate(runs.items()):
        for i, tag in enumerate(("10", "25")):
            rec, eye = rates[tag]
            segs, dt, best = eye["segs"], float(eye["dt"]), int(eye["best"])
            x = np.arange(segs.shape[1]) * dt * 1e12
            ax = axes[i][j]
            for seg in segs[::8]:
                ax.plot(x, seg * 1e3, color="C0", lw=0.4)
            ax.axvline(x[best], color="0.5", lw=0.5)
            ax.set_title(f"{corner} {tag} Gb/s: eye {rec['eye_pct']:.1f} %, wander {rec['wander_pct']:.2f} %",
                         fontsize=7)
            ax.set_xlabel("ps", fontsize=7)
            ax.set_ylabel("mV", fontsize=7)
            ax.tick_params(labelsize=6)
            judged = rec["settle_periods"] * rec["period_ui"] / (float(tag) * 1e9) * 1e6
            ax = axes[2][j]
            for n, r in enumerate(rec["runs"]):
                k = r["first_ui"] - rec["settle_periods"] * rec["period_ui"]
                lv = segs[k:k + 72, best]
                ax.plot(np.arange(72), (lv - lv[4]) / rec["swing_mv"] * 1e5,
                        color=f"C{i}", ls="-" if r["level"] else "--", lw=0.7,
                        label=f"{tag} Gb/s" if n == 0 else None)
            rows.append(f"| {corner} {tag} Gb/s | {rec['code']} | {rec['tau_us']:.3f} | {judged:.2f} | "
                        f"{rec['swing_mv']:.1f} | {rec['eye_pct']:.1f} % | {rec['wander_pct']:.2f} % |")
    for ax in axes[2]:
        ax.axhspan(-5, 5, color="0.93")
        ax.axvline(4, color="0.5", lw=0.5)
        ax.set_xlabel("bit of the run (ones solid, zeros dashed)", fontsize=7)
        ax.set_ylabel("level - level at bit 4 (% of swing)", fontsize=6)
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=6)
    fig.suptitle(f"Long runs (72 bits) between PRBS7 blocks through the model, run {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=70)
    plt.close(fig)
    from PIL import Image   # matplotlib's own dependency: a 64-colour palette keeps the file small
    Image.open(png).convert("RGB").quantize(64).save(png, optimize=True)
    return rows


# the long-run eye's pattern and figures (benches/eye.py, the model bench at every corner)
CID_TEXT = [
    "The model bench's long-run (consecutive-identical-digit) eye, on each corner's",
    "card: the source (50 mV open-circuit steps from 50 ohm) rests at 0 V for the",
    "operating point, holds its low level for 2 us, then repeats PRBS7 (start state",
    "0x5D), 72 ones, PRBS7 (0x5A), 72 zeros. Three such periods are judged, from the",
    "first whole period five of the couplings' slowest time constants (from the",
    "card's Cin, Cout, choke, RTB, RTC and vbias) after the pattern's start. The",
    "wander is the largest shift of a run's level from its bit 4 to its last bit,",
    "the eye height the eye's opening at its best phase, both in % of the swing",
    "(the mean one less the mean zero there), as the rows cid_wander_10g,",
    "cid_eye_10g, cid_wander_25g and cid_eye_25g judge them.",
]


def readme_diagram():
    text = (ROOT / "README.md").read_text()
    m = re.search(r"## Block diagram\s+```\n(.*?)```", text, re.S)
    if not m:
        raise Missing("README.md has no block diagram")
    return m.group(1)


def extra(path, what, png=None):
    p = ROOT / path
    if p.is_file():
        pic = [f"![{what}]({png})", ""] if png and (ROOT / "docs" / png).is_file() else []
        text = re.sub(r"/\S*?/build/", "build/", p.read_text().strip())   # no machine paths
        return [text, ""] + pic
    return [f"Not run for this datasheet: {what} (`{p.relative_to(ROOT)}` is missing).", ""]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True, help="the run's name, as the list of runs gives it")
    ap.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--board", default=str(ROOT / "build" / "board"),
                    help="the board tolerance runs' folder (make board-esl, board-pads)")
    ap.add_argument("--eye-cid", nargs="+", metavar="DIR",
                    help="only docs/eye_cid.png and build/eye/eye_cid.md, from the model bench's run "
                         "folders (one a corner) under these folders (make eye-cid)")
    args = ap.parse_args()
    build = Path(args.build)
    run = args.run
    if args.eye_cid:
        rows = plot_cid_eye(args.eye_cid, ROOT / "docs" / "eye_cid.png", run)
        out = ROOT / "build" / "eye" / "eye_cid.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join([f"<!-- Generated by `make eye-cid` (docs/datasheet.py), run {run}. -->"] + CID_TEXT
                                 + [""] + rows) + "\n")
        print(f"wrote docs/eye_cid.png and {out.relative_to(ROOT)}")
        return
    reports = {c: report_of(build, c) for c in CONFIGS}
    table, misses = row_table(build)
    plot_sparams(build, ROOT / "docs" / "datasheet_sparams.png")
    plot_lowend(build, ROOT / "docs" / "datasheet_lowend.png", run)
    plot_trim(build, ROOT / "docs" / "datasheet_trim.png")

    search = {c: command_figures(build, "sp", c).get("code_used") for c in CORNERS}
    gd = {c: command_figures(build, "sp", c) for c in CORNERS}
    flow = command_figures(build, "flow", "tt")
    lines = [
        f"<!-- Generated by `make datasheet` (docs/datasheet.py) from the reports of run {run}",
        "     (signoff's build/signoff/ of each configuration). Do not edit: change the generator or rerun. -->",
        "# DEVRA datasheet",
        "",
        "DEVRA is a broadband distributed amplifier hard macro in IHP SG13G2 for the",
        "front of a 10 to 25 Gb/s optical receiver: four npn13G2 gain cells between",
        "artificial base and collector lines, 50 ohm in and out, 1 to 18 GHz, with a",
        "bias that a successive-approximation search trims against a tester's 10 mA.",
        f"Every figure below is from run {run} (docs/runs.md) unless a section names",
        "another run.",
        "",
        "## Block diagram",
        "",
        "```",
        readme_diagram().rstrip(),
        "```",
        "",
        "## Pins",
        "",
        "| pin | direction | level | function |",
        "|---|---|---|---|",
    ]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in PINS]
    lim = load_toml(ROOT / "signoff" / "devra.limits.toml")
    lines += ["", "## Operating conditions and corners", "",
              "| corner | process | VCC (V) | VDDH (V) | temperature (C) |", "|---|---|---|---|---|"]
    for c in lim["corner"]:
        lines.append(f"| {c['name']} | {c['process']} {c.get('hbt', '')} | {c['vdd']} | "
                     f"{c.get('params', {}).get('vddh', '')} | {c['temp']} |")
    lines += ["",
              "The rows were run at these four corners (VCC 1.08..1.32 V, VDDH 3.0..3.6 V,",
              "-40..85 C); the trim and start-up rows also at both ends of VDDH at every corner.",
              "", "## Performance", "",
              "Every row of the specification and of the project at every corner. A cell",
              "holds the corner's value, or the worst of its runs (rail ends, mismatch",
              "samples) with their count. 'extracted core' means the drawn core from its",
              "layout's capacitance extraction with the lines' RF or bias view around it",
              "and the sense block and comparator as schematics with wire loads (signoff's",
              "own table calls these mixed netlists 'schematic', and the state column is",
              "signoff's own words). The flow rows, shown under tt, are the worst over the",
              "flow's slow and fast Liberty corners.", ""]
    lines += table
    lines += ["", "Verdicts of the run: " + ", ".join(f"{c} {reports[c]['verdict']}" for c in CONFIGS) + ".", ""]
    lines += ["![S21, S11 and S22 at the four corners](datasheet_sparams.png)", "",
              "The low end on a log axis, 10 kHz to 60 GHz, from the same Touchstone files",
              f"(run {run}): the low rows judge 2 MHz to 1 GHz (S11, the shelf from 1 to",
              "100 MHz) and 2 MHz to 18 GHz (flatness); the vbias buffer (R31) terminates",
              "the base line from DC (Known limits).", "",
              f"![S21, S11 and S22 from 10 kHz to 60 GHz at the four corners (run {run})](datasheet_lowend.png)", "",
              "## What the part needs from the board", "",
              "The lines' netlists (spice/lines_rf.sp, lines_bias.sp) hold these parts, each",
              "as its datasheet class with its parasitics; every row above is with them.",
              "",
              "| part | where | value and class | why |",
              "|---|---|---|---|",
              ] + [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in board_parts()] + [
              "",
              "VCC needs the board's and the chip's decoupling: RTC returns through the",
              "header to VCC below about 0.1 GHz (the benches take VCC as a stiff source).",
              ""] + board_section(Path(args.board)) + [
              "## Trim procedure for a tester", "",
              "1. Power VCC and VDDH in either order; hold RST_N low for at least two",
              "   TRIM_CLK periods with the clock running (10 MHz). The code is 16, or",
              "   FUSE while FUSE_EN is high. VCC's source must sink up to 4.5 mA while",
              "   IREF is on (IREF's excess returns through the header).",
              "2. Drive IREF with 10 mA from a source whose compliance is VCC + 0.15 V.",
              "   RFIN and RFOUT may be open or carry the board's 50 ohm source and load",
              "   through the coupling capacitors (rows bias_trim_board, _rfin, _rfout).",
              "3. Raise TRIM_START (FUSE_EN low) at any time after RST_N falls, before",
              "   or after the rails, and hold it high at least until the third TRIM_CLK",
              "   rising edge after RST_N rises: a pulse that ends sooner is lost, and",
              "   TRIM_DONE never rises. The logic defers a START that it has seen until",
              "   bias_ok (vbias up) has held for 30 clocks, and never drops it. A START",
              "   while FUSE_EN is high is refused with TRIM_ERR high. The search takes",
              "   117 clocks from a START that finds the logic ready (11.7 us at 10 MHz):",
              "   five bit decisions and a half-LSB step, each 16 settling clocks with",
              "   the header on and 3 with it open; from VDDH's rise allow 16 us.",
              "4. On TRIM_DONE, read CODE and TRIM_ERR and switch IREF off. TRIM_ERR",
              "   high means IREF was missing or outside the DAC's range, or the bias",
              "   rail fell during the search: do not fuse.",
              "5. Fuse CODE; in use hold FUSE_EN high. A code fused at 27 C holds the",
              "   rows bias_cold_from_27c and bias_hot_from_27c at -40 and 85 C.",
              "",
              "Trimmed codes at the corners' nominal rails (sp bench, run " + run + "): "
              + ", ".join(f"{c} {fmt(search[c])}" for c in CORNERS) + ".",
              "",
              "![the search at tt: the cells' current, SENSE and the header's windows, the code](datasheet_trim.png)",
              "", "## Group delay (sp bench's Touchstone)", ""]
    if all("gd_mid_ps" in gd[c] for c in CORNERS):
        lines += ["| corner | " + " | ".join(k for k in sorted(gd["tt"]) if k.startswith("gd_")) + " |",
                  "|---|" + "---|" * len([k for k in gd["tt"] if k.startswith("gd_")])]
        for c in CORNERS:
            lines.append(f"| {c} | " + " | ".join(fmt(gd[c][k]) for k in sorted(gd["tt"]) if k.startswith("gd_")) + " |")
        lines.append("")
        if (ROOT / "docs" / "group_delay.png").is_file():
            lines += ["![group delay at the four corners (make group-delay; its run is printed on the plot)](group_delay.png)", ""]
    else:
        lines += ["The sp runs of this run printed no group delay.", ""]
    lines += ["## The Verilog-A model", "",
              "model/devra.va (OpenVAF): four cells between the two artificial lines and",
              "the bias path, with parameters from block benches at each corner; the row",
              "model_s21 above compares it with the extracted core at 10 GHz.", "",
              "![S21 of the model against the transistors (make model-png, runs M1 to M4)](model_s21.png)", "",
              "### Sweeps on the model (make targets outside CI)", ""]
    lines += extra("build/model/sweep/sweep.md", "S21 and flatness over VDDH and temperature (`make model-sweep`)")
    lines += extra("build/yield/yield.md", "the trim yield over process (`make trim-yield`)", "trim_yield.png")
    lines += extra("build/eye/eye.md", "the PRBS7 eye at 10 and 25 Gb/s (`make eye`)", "eye.png")
    lines += extra("build/eye_tr/eye_tr.md", "the PRBS7 eye on the transistors (`make eye-tr`)", "eye_tr.png")
    lines += ["### The long-run eye (R31)", ""]
    try:
        rows = plot_cid_eye([build / "devra" / "spec" / "model"], ROOT / "docs" / "eye_cid.png", run)
        lines += CID_TEXT + [""] + rows + ["", f"![the long-run eye through the model, run {run}](eye_cid.png)", ""]
    except Missing as exc:
        lines += [f"Not in this run: {exc}.", ""]
    lines += ["## The trim logic's layout", ""]
    if flow:
        lines += ["| figure | value |", "|---|---|"] + [f"| flow.{k} | {fmt(v)} |" for k, v in flow.items()] + [""]
        if "power_typ_uw" in flow:
            lines += [f"The logic's own power: trim.power_mw holds the kit output buffers that drive",
                      "the analog blocks (transistor level, on VCC), not the flops, which run in",
                      f"d_cosim; the routed logic draws {fmt(flow['power_typ_uw'])} uW at typical conditions and",
                      "10 MHz (OpenROAD's report_power, inputs toggling at a tenth of the clock).", ""]
    else:
        lines += ["The flow bench printed nothing in this run.", ""]
    if (ROOT / "docs" / "flow_layout.png").is_file():
        lines += ["![the routed trim logic (make flow-png, run FL1)](flow_layout.png)", ""]
    lines += ["## The drawn core", "", "![the drawn core](core_layout.png)", "",
              "## Misses and open items", ""]
    if misses:
        lines += [f"- {cfg}: {name}: {text}" for cfg, name, text in misses]
    else:
        lines += ["No row failed in this run."]
    lines += ["", "Known limits, each with the run that shows it (docs/runs.md):", ""]
    lines += flatness_limits(build, run) + LIMITS
    lines += ["", "Open items (signoff/pending):", ""]
    lines += [f"- {k}: {why}" for k, why in pending_rows()]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except Missing as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
