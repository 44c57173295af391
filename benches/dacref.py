"""DEVRA dacref bench (command): the DAC's reference at one corner (R12)."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

BLOCKS = runner.ROOT / "benches" / "blocks"
SETUP = re.compile(r"^\* --- setup.*?^\* --- end of setup ---\n", re.S | re.M)


def opened_loops(netlist_text):
    """dacref's subcircuit with QC's bases on port eb and MP1's gate on port gb."""
    m = re.search(r"^\.subckt dacref vddh iref vss\s*\n.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not m:
        raise BenchError("no .subckt dacref in the netlist")
    text = m.group(0)
    text, n0 = re.subn(r"^\.subckt dacref vddh iref vss", ".subckt dacref_lg vddh iref vss e eb g gb",
                       text, flags=re.M | re.I)
    text, n1 = re.subn(r"^(XQC\d+ c) e (vss vss )", r"\1 eb \2", text, flags=re.M | re.I)
    text, n2 = re.subn(r"^(XMP1 a) g ", r"\1 gb ", text, flags=re.M | re.I)
    if n0 != 1 or n1 < 1 or n2 != 1:
        raise BenchError(f"dacref: loops not opened ({n0}, {n1}, {n2})")
    return text + "\n"


# Failed dynamic or true gmin stepping is no error line to runner.ERRORS.
# The loop-gain deck only: where source stepping fails too, ngspice's own last
# method, a pseudo-transient ("Transient op"), may still converge. Its state is
# then checked, not trusted: startup_err_pct compares the start-up transient's
# final current (dacref_su, from zero) with this operating point's, and the
# row dacref_startup fails beyond 1 % (a self-biased reference at its zero
# state, or any other state, would show there).
PSEUDO = re.compile(r"^Warning: source stepping failed")
PSEUDO_OK = "Note: Transient op finished successfully"


def tolerated_figures(log, pseudo=False):
    """The figures of a failed run's log (stdout, the marker, stderr) when every
    error line in it is a tolerated one; None when any is not, or none is there."""
    out = log.split("\n--- stderr ---\n")[0]
    bad = [l for l in log.splitlines() if runner.ERRORS.search(l)]
    ok = [PSEUDO] if pseudo and PSEUDO_OK in log else []
    if not bad or any(not any(t.search(l) for t in ok) for l in bad):
        return None
    return runner.parse_figures(out)


def run_deck(name, text, pseudo=False):
    try:
        return runner.run_deck(name, text)
    except BenchError as exc:
        if getattr(exc, "returncode", None) != 0:   # a crash or a time-out is never tolerated
            raise
        figures = tolerated_figures((runner.workdir() / f"{name}.log").read_text(), pseudo)
        if figures is None:
            raise
        return figures


def startup_err_pct(i_final_ma, i_live_ma):
    """The start-up transient's final current against the live operating point's, in %."""
    if not i_live_ma > 0:
        raise BenchError(f"dacref_lg: live current {i_live_ma:g} mA")
    return abs(i_final_ma - i_live_ma) / i_live_ma * 100


def deck(name, extra=""):
    """A block deck with signoff's header and cells in place of its setup block."""
    src = (BLOCKS / name).read_text()
    body, n = SETUP.subn("", src)
    if n != 1:
        raise BenchError(f"{name}: no setup block")
    lines = body.splitlines()
    return "\n".join([lines[0], f".include {runner.env('SIGNOFF_HEADER')}",
                      f".include {runner.env('SIGNOFF_NETLIST')}", extra] + lines[1:]) + "\n"


def body():
    tb = run_deck("dacref_tb", deck("dacref_tb.sp"))
    runner.need(tb, "iref_ua", "i_dac16_ma", "rail_pct", "overshoot_pct", where="dacref_tb")
    # VDDH from 0: its final current against dacref_lg's operating point (the live one)
    su = run_deck("dacref_su", deck("dacref_su.sp"))
    runner.need(su, "startup_us", "t_on_us", "i_final_ma", where="dacref_su")
    netlist = Path(runner.env("SIGNOFF_NETLIST")).read_text()
    lg = run_deck("dacref_lg", deck("dacref_lg.sp", opened_loops(netlist)), pseudo=True)
    runner.need(lg, "pm_deg", "ptat_lg_max", "i_live_ma", where="dacref_lg")
    su["startup_err_pct"] = startup_err_pct(su["i_final_ma"], lg["i_live_ma"])
    out = dict(tb)
    out.update(su)
    out.update(lg)
    return out


if __name__ == "__main__":
    runner.main(body)
