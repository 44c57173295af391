"""DEVRA sp bench (command): the trim at this corner, then S-parameters at that code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402


UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
GD_BAND = (1e9, 18e9)   # group-delay figures over this band
GD_MID = 10e9           # gd_mid_ps: the group delay at this one frequency
GD_VAR_BAND = (2e9, 18e9)   # gd_var_pm_ps: half the group delay's peak to peak here
# gd_var1_pm_ps: the same over GD_BAND (1 to 18 GHz), printed beside the 2 to 18 GHz row
F_REF = 1e9             # f_low_hz: 3 dB under |S21| at this frequency
LF_BAND = (10e6, 1e9)   # the low band: S21 in the flatness window, S11 and S22
# R31, the low end for long runs: the shelf (S21's largest value over SHELF_BAND
# against its F_REF value) and the match and flatness carried down to LONG_LO
SHELF_BAND = (1e6, 100e6)
LONG_LO = 2e6


def _options(line, path):
    """Unit and format of a Touchstone v1 option line (S only, 50 ohm only)."""
    unit, fmt = 1e9, "MA"  # the format's defaults: GHZ S MA R 50
    words = line[1:].upper().split()
    k = 0
    while k < len(words):
        w = words[k]
        if w in UNITS:
            unit = UNITS[w]
        elif w in ("RI", "MA", "DB"):
            fmt = w
        elif w == "S":
            pass
        elif w == "R" and k + 1 < len(words):
            k += 1
            try:
                r = float(words[k])
            except ValueError:
                raise BenchError(f"{path}: reference impedance {words[k]!r}") from None
            if r != 50.0:
                raise BenchError(f"{path}: reference impedance {r:g} ohm, not 50")
        else:
            raise BenchError(f"{path}: option {w!r} in {line!r} (S, RI/MA/DB, R 50 only)")
        k += 1
    return unit, fmt


def read_touchstone(path):
    """Frequencies (Hz) and S (n x 2 x 2) of a 2-port Touchstone v1 file."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"{path}: {exc.strerror}") from None
    unit, fmt = 1e9, "MA"
    options = 0
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options += 1
            if options == 1:  # later option lines are ignored (Touchstone 1.1, "Option line")
                unit, fmt = _options(line, path)
            continue
        if not options:
            raise BenchError(f"{path}:{n}: data before the option line")
        try:
            rows.extend(float(x) for x in line.split())
        except ValueError:
            raise BenchError(f"{path}:{n}: not a number in {line!r}") from None
    if not options:
        raise BenchError(f"{path}: no option line")
    data = np.array(rows)
    if data.size == 0 or data.size % 9:
        raise BenchError(f"{path}: not a 2-port Touchstone file ({data.size} numbers)")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not finite")
    data = data.reshape(-1, 9)
    freq = data[:, 0] * unit
    if np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    a, b = data[:, 1::2], data[:, 2::2]
    if fmt == "RI":
        s = a + 1j * b
    elif fmt == "MA":
        s = a * np.exp(1j * np.radians(b))
    else:
        s = 10 ** (a / 20) * np.exp(1j * np.radians(b))
    # Touchstone v1 2-port order: S11 S21 S12 S22
    s2 = np.empty((len(freq), 2, 2), complex)
    s2[:, 0, 0], s2[:, 1, 0], s2[:, 0, 1], s2[:, 1, 1] = s[:, 0], s[:, 1], s[:, 2], s[:, 3]
    return freq, s2


def _wrdata(dat, rows):
    if not Path(dat).exists():
        raise BenchError(f"the .sp run wrote no {dat}")
    if not Path(dat).read_text().strip():
        raise BenchError(f"{dat} is empty")
    try:
        d = np.loadtxt(dat, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{dat}: {exc}") from None
    if d.ndim != 2 or d.shape[1] != 9 or len(d) < rows:
        raise BenchError(f"{dat}: shape {d.shape}, expected 9 columns and at least {rows} rows")
    if not np.all(np.isfinite(d)):
        raise BenchError(f"{dat}: a value that is not finite")
    return d


def touchstone_from_wrdata(dat, s2p, title, low=None):
    """Write ngspice's wrdata of S_1_1 S_2_1 S_1_2 S_2_2 as a Touchstone v1 file
    (RI, 50 ohm); low, a second wrdata file of the low band's sweep, adds its
    points below the first file's lowest frequency."""
    d = _wrdata(dat, 100)
    if low is not None:
        lf = _wrdata(low, 10)
        lf = lf[lf[:, 0] < d[0, 0] * (1 - 1e-9)]
        if len(lf) < 10:
            raise BenchError(f"{low}: fewer than 10 points below {d[0, 0]:g} Hz")
        d = np.vstack([lf, d])
    lines = [f"! {title}", "! written by benches/sp.py from ngspice .sp (sp.dat)", "# HZ S RI R 50"]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in d]
    Path(s2p).write_text("\n".join(lines) + "\n")


def figures_from(freq, s):
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    band = (freq >= 1e9 * (1 - 1e-9)) & (freq <= 18e9 * (1 + 1e-9))
    band20 = (freq >= 1e9 * (1 - 1e-9)) & (freq <= 20e9 * (1 + 1e-9))
    wide = (freq >= 0.1e9 * (1 - 1e-9)) & (freq <= 60e9 * (1 + 1e-9))
    if band.sum() < 10 or band20.sum() < 10 or freq.min() > 0.1e9 * 1.001 or freq.max() < 60e9 * 0.999:
        raise BenchError("the S-parameter sweep does not cover 0.1 to 60 GHz")
    g = db(s21)
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return {
        "s21_1g_db": float(np.interp(1e9, freq, g)),
        "flat_pm_db": float((g[band].max() - g[band].min()) / 2),
        "flat20_pm_db": float((g[band20].max() - g[band20].min()) / 2),
        "s11_max_db": float(db(s11[band]).max()),
        "s22_max_db": float(db(s22[band]).max()),
        "mu_min": float(mu[wide].min()),
        "s21_10g_db": float(np.interp(10e9, freq, g)),
        "s21_peak_ghz": float(freq[band20][np.argmax(g[band20])] / 1e9),
    }


def low_figures(freq, s):
    """The low end: f_low_hz, the highest frequency below F_REF where |S21|
    falls 3 dB under its F_REF value (interpolated in dB against log f);
    flat_wide_pm_db, half the peak to peak of |S21| in dB from LF_BAND's
    start to 18 GHz (the 1-18 GHz flatness window carried down); S11 and S22
    at their worst over LF_BAND. Fails if the sweep does not reach below the
    corner, or does not cover LF_BAND."""
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    g = db(s[:, 1, 0])
    lo, hi = LF_BAND
    low = (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))
    wide = (freq >= lo * (1 - 1e-9)) & (freq <= 18e9 * (1 + 1e-9))
    if low.sum() < 10 or freq[0] > lo * (1 + 1e-9) or freq[-1] < 18e9 * (1 - 1e-9):
        raise BenchError("low figures: the sweep does not cover 10 MHz to 18 GHz")
    ref = float(np.interp(F_REF, freq, g))
    below = np.where((g < ref - 3.0) & (freq < F_REF))[0]
    if not len(below):
        raise BenchError(f"low figures: |S21| stays within 3 dB of its 1 GHz value down to "
                         f"the sweep's start, {freq[0]:g} Hz: the corner is not in the sweep")
    i = int(below.max())
    if i + 1 >= len(freq) or not freq[i + 1] < F_REF:
        raise BenchError("low figures: no point above the 3 dB crossing below 1 GHz")
    x0, x1 = np.log10(freq[i]), np.log10(freq[i + 1])
    y0, y1 = g[i] - (ref - 3.0), g[i + 1] - (ref - 3.0)
    f_low = 10 ** (x0 + (x1 - x0) * (-y0) / (y1 - y0))
    return {
        "f_low_hz": float(f_low),
        "flat_wide_pm_db": float((g[wide].max() - g[wide].min()) / 2),
        "s21_low_max_db": float(g[low].max() - ref),
        "s21_low_min_db": float(g[low].min() - ref),
        "s11_low_max_db": float(db(s[low, 0, 0]).max()),
        "s22_low_max_db": float(db(s[low, 1, 1]).max()),
    }


def _band_db(freq, y_db, lo, hi):
    """y_db over lo..hi: the sweep's points inside, and the two ends
    themselves, interpolated in dB against log f (2 MHz, for one, falls
    between the low sweep's points 20 a decade). Fails unless the sweep
    reaches both ends."""
    if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
        raise BenchError(f"the sweep does not cover {lo:g} to {hi:g} Hz")
    inside = (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))
    lf = np.log10(freq)
    ends = np.interp(np.log10([lo, hi]), lf, y_db)
    return np.concatenate([y_db[inside], ends])


def long_run_figures(freq, s):
    """The low end for long runs (R31): shelf_db, S21's largest value from 1
    to 100 MHz less its 1 GHz value; s11_2m_max_db and s22_2m_max_db, the
    worst return loss from 2 MHz to 1 GHz; flat_2m_pm_db, half the peak to
    peak of |S21| in dB from 2 MHz to 18 GHz."""
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    g = db(s[:, 1, 0])
    ref = float(np.interp(F_REF, freq, g))
    shelf = _band_db(freq, g, *SHELF_BAND)
    wide = _band_db(freq, g, LONG_LO, 18e9)
    return {
        "shelf_db": float(shelf.max() - ref),
        "s11_2m_max_db": float(_band_db(freq, db(s[:, 0, 0]), LONG_LO, 1e9).max()),
        "s22_2m_max_db": float(_band_db(freq, db(s[:, 1, 1]), LONG_LO, 1e9).max()),
        "flat_2m_pm_db": float((wide.max() - wide.min()) / 2),
    }


def group_delay(freq, s21):
    """-d(phase of S21)/d(omega) in s at every sweep point, the phase unwrapped
    over the whole sweep (right while the delay stays under 1/(2 df), 5 ns at
    0.1 GHz steps); central differences, f-df to f+df (one-sided at the
    sweep's two ends)."""
    if len(freq) < 3:
        raise BenchError("group delay: fewer than three frequencies")
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * freq)


def group_delay_figures(freq, s):
    """gd_1g_ps, gd_mid_ps (at 10 GHz), the least, the most and their
    difference (gd_ripple_ps, peak to peak) over 1..18 GHz,
    gd_var_pm_ps, half the peak to peak over 2..18 GHz, and gd_var1_pm_ps,
    half the peak to peak over 1..18 GHz."""
    lo, hi = GD_BAND
    band = (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))
    vlo, vhi = GD_VAR_BAND
    vband = (freq >= vlo * (1 - 1e-9)) & (freq <= vhi * (1 + 1e-9))
    # the ends of the band must be inner points, where the difference is central
    if band.sum() < 10 or freq[0] >= lo * (1 - 1e-9) or freq[-1] <= hi * (1 + 1e-9):
        raise BenchError("group delay: the sweep does not reach past 1 and 18 GHz")
    gd = group_delay(freq, s[:, 1, 0]) * 1e12
    return {
        "gd_1g_ps": float(np.interp(lo, freq, gd)),
        "gd_mid_ps": float(np.interp(GD_MID, freq, gd)),
        "gd_min_ps": float(gd[band].min()),
        "gd_max_ps": float(gd[band].max()),
        "gd_ripple_ps": float(gd[band].max() - gd[band].min()),
        "gd_var_pm_ps": float((gd[vband].max() - gd[vband].min()) / 2),
        "gd_var1_pm_ps": float((gd[band].max() - gd[band].min()) / 2),
    }


def transistors_at(code, trim):
    """sp.sp at the trimmed code: its Touchstone (devra.s2p) and its operating
    point's cell current; fails unless it ran at that code and at the live bias."""
    figures = runner.run_at_code("sp", "sp.sp", code, trim)
    i_op = figures["i_cells_op_ma"]
    wd = runner.workdir()
    s2p = wd / "devra.s2p"
    corner = runner.os.environ.get("SIGNOFF_CORNER", "?")
    touchstone_from_wrdata(wd / "sp.dat", s2p, f"DEVRA S-parameters, corner {corner}, code {code}",
                           low=wd / "sp_low.dat")
    return s2p, i_op


def body():
    code, trim = runner.trim_code()
    s2p, i_op = transistors_at(code, trim)
    out = {"code_used": code, "trim_code": code, "i_cells_op_ma": i_op}
    freq, s = read_touchstone(s2p)
    out.update(figures_from(freq, s))
    out.update(group_delay_figures(freq, s))
    out.update(low_figures(freq, s))
    out.update(long_run_figures(freq, s))
    return out


if __name__ == "__main__":
    runner.main(body)
