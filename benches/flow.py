"""The trim logic through the kit's stock OpenROAD flow, from scratch, and its figures."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
THREADS = 2        # CI's share of the machine
STEP = "ihp-sg13g2/devra_trim/base"


class FlowError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def metric(path, key):
    data = json.loads(need(path).read_text())
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    return float(data[key])


def last_match(path, pattern, what):
    hits = re.findall(pattern, need(path).read_text(), re.M)
    if not hits:
        raise FlowError(f"{path.name}: no {what}")
    return hits[-1]


def written_since(top, start):
    """Files under top changed after start: the flow must write nothing there."""
    seen = []
    for base, dirs, files in os.walk(top):
        for name in dirs + files:
            p = os.path.join(base, name)
            try:
                if os.lstat(p).st_mtime > start:
                    seen.append(p)
            except OSError:
                pass
    return seen


def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    start = time.time()
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        sys.stdout.write("".join(log.read_text().splitlines(True)[-30:]))
        raise FlowError(f"the flow exited {rc} (build/flow/flow.log)")
    stray = written_since(flow_home, start)
    if stray:
        raise FlowError(f"the flow wrote into $FLOW_HOME: {stray[:5]}")
    return time.time() - start


def power_typ(flow_home, results, reports):
    rpt = reports / "6_devra_power_typ.rpt"
    env = dict(os.environ,
               DEVRA_TYP_LIB=str(flow_home / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
               DEVRA_RESULTS=str(results), DEVRA_POWER_RPT=str(rpt))
    with open(WORK / "power_typ.log", "w") as f:
        rc = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
                             "-exit", str(ROOT / "flow" / "power_typ.tcl")],
                            env=env, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise FlowError(f"the typical power run exited {rc} (build/flow/power_typ.log)")
    return rpt


def power_total(text, what):
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100", text, re.M)
    if not m:
        raise FlowError(f"no Total row in {what}")
    return float(m.group(1))


def derates(sdc):
    """Early and late factors of the SDC that the flow's OpenSTA wrote."""
    found = {}
    for line in need(sdc).read_text().splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        m = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.]+)", line.strip())
        if not m:
            raise FlowError(f"{sdc.name}: unparsed derate line: {line}")
        found[m.group(1)] = float(m.group(2))
    if set(found) != {"early", "late"}:
        raise FlowError(f"{sdc.name}: early and late derate not both set: {found}")
    return found


def corner_slacks(rpt):
    """Worst slack of each corner and path delay, from final_corners.tcl's report."""
    out = {}
    key = None
    for line in need(rpt).read_text().splitlines():
        m = re.match(r"corner (\S+) path_delay (max|min)$", line)
        if m:
            key = m.groups()
            continue
        m = re.match(r"(\S+)\s+(-?[0-9.]+)$", line)
        if m and key:
            out[key] = min(out.get(key, float("inf")), float(m.group(2)))
    for c in ("slow", "fast"):
        for d in ("max", "min"):
            if (c, d) not in out:
                raise FlowError(f"{rpt.name}: no {d} slack at {c}")
    return out


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    seconds = run_flow(flow_home)
    logs, reports, results = (WORK / d / STEP for d in ("logs", "reports", "results"))

    # Detailed routing: the count after its last iteration, as metric and as logged.
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    logged = int(last_match(logs / "5_2_route.log", r"Number of violations = (\d+)", "violation count"))
    if logged != drc:
        raise FlowError(f"route violations: metric {drc:g}, log {logged}")

    final = logs / "6_report.json"
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    rpt_setup = float(last_match(reports / "6_finish.rpt", r"^worst slack max (-?[0-9.]+)", "worst slack max"))
    if abs(rpt_setup - setup) > 0.01:
        raise FlowError(f"setup slack: metric {setup}, report {rpt_setup}")
    corners = corner_slacks(reports / "6_devra_corners.rpt")
    hold_c = min(corners[("slow", "min")], corners[("fast", "min")])
    if abs(hold_c - hold) > 0.01:
        raise FlowError(f"hold slack: metric {hold}, corner reports {hold_c}")

    der = derates(results / "6_1_fill.sdc")
    if der != derates(results / "6_final.sdc"):
        raise FlowError("6_1_fill.sdc and 6_final.sdc disagree on the derate")
    early_pct = (1.0 - der["early"]) * 100.0
    late_pct = (der["late"] - 1.0) * 100.0

    finish = need(reports / "6_finish.rpt").read_text()
    if "finish report_power\n" not in finish:
        raise FlowError("6_finish.rpt: no report_power section")
    finish = finish.split("finish report_power\n", 1)[1]
    per_corner = {}
    for c in ("slow", "fast"):
        m = re.search(rf"^Corner: {c}\n(.*?)(?=^Corner: |^====|\Z)", finish, re.M | re.S)
        if not m:
            raise FlowError(f"6_finish.rpt: no report_power at {c}")
        per_corner[c] = power_total(m.group(1), f"report_power at {c}")
    typ = power_total(need(power_typ(flow_home, results, reports)).read_text(), "the typical report_power")

    for gen in ("6_final.gds", "6_final.v"):
        need(results / gen)

    figures = [
        ("route_violations", f"{drc:g}"),
        ("setup_slack_ns", f"{setup:.3f}"),
        ("hold_slack_ns", f"{hold:.3f}"),
        ("derate_pct", f"{min(early_pct, late_pct):.2f}"),
        ("derate_early_pct", f"{early_pct:.2f}"),
        ("derate_late_pct", f"{late_pct:.2f}"),
        ("setup_slack_slow_ns", f"{corners[('slow', 'max')]:.3f}"),
        ("setup_slack_fast_ns", f"{corners[('fast', 'max')]:.3f}"),
        ("hold_slack_slow_ns", f"{corners[('slow', 'min')]:.3f}"),
        ("hold_slack_fast_ns", f"{corners[('fast', 'min')]:.3f}"),
        ("core_area_um2", f"{metric(final, 'finish__design__core__area'):.1f}"),
        ("die_area_um2", f"{metric(final, 'finish__design__die__area'):.1f}"),
        ("cell_area_um2", f"{metric(final, 'finish__design__instance__area__stdcell'):.1f}"),
        ("cell_count", f"{metric(final, 'finish__design__instance__count__stdcell'):g}"),
        ("power_typ_uw", f"{typ * 1e6:.2f}"),
        ("power_slow_uw", f"{per_corner['slow'] * 1e6:.2f}"),
        ("power_fast_uw", f"{per_corner['fast'] * 1e6:.2f}"),
        ("run_s", f"{seconds:.0f}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        sys.exit(1)
