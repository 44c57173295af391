"""DEVRA noise bench (command): the trim at this corner, then .noise at that code."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

K = 1.380649e-23
RS = 50.0
T0 = 290.0


def nf_db(inoise, temp_k):
    """NF in dB from inoise_spectrum (V/sqrt(Hz), referred to the source's EMF,
    the source resistor's noise at temp_k included):
    F = 1 + (inoise^2 - 4 k T Rs) / (4 k T0 Rs)."""
    if not (inoise > 0 and temp_k > 0):
        raise BenchError(f"noise figure of inoise {inoise:g} V/rtHz at {temp_k:g} K")
    source = 4 * K * temp_k * RS
    if inoise ** 2 < source * (1 - 1e-6):
        raise BenchError(f"inoise {inoise:g} V/rtHz is below the source resistor's own noise")
    factor = 1 + (inoise ** 2 - source) / (4 * K * T0 * RS)
    return 10 * math.log10(factor)


def body():
    # the lines' terminations are rppd: a noiseless rppd fails the bench
    (ratio,) = runner.need(runner.run_deck("rppd_noise", runner.deck_text("rppd_noise.sp")),
                           "rppd_noise_ratio", where="rppd_noise")
    if not 0.8 < ratio < 1.25:
        raise BenchError(f"rppd makes {ratio:.3g} of its thermal noise in .noise")
    code, trim = runner.trim_code()
    figures = runner.run_at_code("noise", "noise.sp", code, trim)
    vn, f, i_op = runner.need(figures, "inoise_10g", "noise_freq", "i_cells_op_ma", where="noise")
    if abs(f - 10e9) > 1e6:
        raise BenchError(f"noise point at {f:g} Hz, not 10 GHz")
    temp = float(runner.env("SIGNOFF_TEMP")) + 273.15
    return {"code_used": code, "nf_10g_db": nf_db(vn, temp), "rppd_noise_ratio": ratio,
            "i_cells_op_ma": i_op}


if __name__ == "__main__":
    runner.main(body)
