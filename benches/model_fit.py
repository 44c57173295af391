"""Fits of the Verilog-A model's gain cell to the cells' Y parameters (benches/model.py).

The cell as model/devra.va writes it (b, c the core's pins, bi internal):
  b -- R_in -- bi;  bi -- C_pi -- vss;  bi -- C_bc -- c;  G_in from b to vss
  i_c = gm v(x),  x = bi through one pole tau_x
  c: G_out, C_out, and R_s C_s in series to vss
so that, with tau_in = R_in (C_pi + C_bc),
  Y11 = G_in + jw (C_pi + C_bc)/(1 + jw tau_in)
  Y12 = -jw C_bc/(1 + jw tau_in)
  Y21 - Y12 = gm/((1 + jw tau_in)(1 + jw tau_x))
  Y22 = G_out + jw C_out + jw C_s/(1 + jw R_s C_s) + (the C_bc path to bi and
        the gm it drives, from the input network above).
Each step is a linear least-squares fit of real coefficients over the band.
"""
import numpy as np


class FitError(RuntimeError):
    pass


def y_from_s(s, z0=50.0):
    """Y (n x p x p) of S (n x p x p) with the same reference z0."""
    eye = np.eye(s.shape[1])
    return np.array([(eye - m) @ np.linalg.inv(eye + m) / z0 for m in s])


def read_cell_dat(path, ports=8):
    """frequency, S (n x ports x ports) of the cell bench's wrdata (S_i_j, i the row)."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 1 + 2 * ports * ports or len(d) < 10:
        raise FitError(f"{path}: shape {d.shape}, expected {1 + 2 * ports * ports} columns")
    f = d[:, 0]
    s = (d[:, 1::2] + 1j * d[:, 2::2]).reshape(len(f), ports, ports)
    return f, s


def cell_blocks(f, s):
    """The four cells' 2-port Y (n x 4 x 2 x 2): ports 1..4 bases, 5..8 collectors."""
    y = y_from_s(s)
    out = np.empty((len(f), 4, 2, 2), complex)
    for k in range(4):
        out[:, k, 0, 0], out[:, k, 0, 1] = y[:, k, k], y[:, k, 4 + k]
        out[:, k, 1, 0], out[:, k, 1, 1] = y[:, 4 + k, k], y[:, 4 + k, 4 + k]
    return out


def _lsq(rows, rhs):
    """Real least squares of complex equations rows @ x = rhs (x real)."""
    a = np.vstack([rows.real, rows.imag])
    b = np.concatenate([rhs.real, rhs.imag])
    scale = np.abs(a).max(axis=0)
    scale[scale == 0] = 1
    x, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    return x / scale


def fit_cell(f, y2, lo=1e9, hi=30e9):
    """Fit one 2-port Y (n x 2 x 2) over lo..hi; return the parameters and the
    worst relative error of each Y over the band."""
    band = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if band.sum() < 8:
        raise FitError(f"only {band.sum()} points in {lo:g}..{hi:g} Hz")
    w = 2 * np.pi * f[band]
    jw = 1j * w
    y11, y12, y21, y22 = (y2[band, 0, 0], y2[band, 0, 1], y2[band, 1, 0], y2[band, 1, 1])
    # Y11 (1 + jw tau) = G + jw (C + tau G), as Y11 = G + jw b - jw tau Y11
    g_in, b, tau = _lsq(np.column_stack([np.ones_like(w), jw, -jw * y11]), y11)
    c_in = b - tau * g_in
    # Y12 = -jw C_bc/(1 + jw tau)
    (c_bc,) = _lsq(np.column_stack([-jw / (1 + jw * tau)]), y12)
    c_pi = c_in - c_bc
    r_in = tau / c_in
    # (Y21 - Y12)(1 + jw tau) = gm/(1 + jw tau_x): 1/H = 1/gm + jw tau_x/gm
    h = (y21 - y12) * (1 + jw * tau)
    b0, b1 = _lsq(np.column_stack([np.ones_like(w), jw]), 1 / h)
    gm, tau_x = 1 / b0, b1 / b0
    # Y22 less what the input network gives it: C_bc's path to bi and gm v(x)
    z_bi = 1 / (jw * c_pi + 1 / r_in)
    div = z_bi / (z_bi + 1 / (jw * c_bc))          # v(bi)/v(c), b shorted
    y_known = (1 - div) * jw * c_bc + gm * div / (1 + jw * tau_x)
    yr = y22 - y_known
    # yr = G + jw C_o + jw C_s/(1 + jw tau_s): yr = G + jw b - w^2 e - jw tau_s yr
    g_out, b2, e, tau_s = _lsq(np.column_stack([np.ones_like(w), jw, -w * w, -jw * yr]), yr)
    c_out = e / tau_s if tau_s != 0 else 0.0
    c_s = b2 - g_out * tau_s - c_out
    r_s = tau_s / c_s if c_s != 0 else 0.0
    p = {"g_in": g_in, "r_in": r_in, "c_pi": c_pi, "c_bc": c_bc, "gm": gm,
         "tau_x": tau_x, "g_out": g_out, "c_out": c_out, "c_s": c_s, "r_s": r_s}
    for k in ("r_in", "c_pi", "c_bc", "gm", "c_out"):
        if not p[k] > 0:
            raise FitError(f"fitted {k} = {p[k]:g} is not positive")
    if tau_x < 0 or c_s < 0 or r_s < 0:
        raise FitError(f"fitted tau_x {tau_x:g}, C_s {c_s:g}, R_s {r_s:g}: not passive")
    m = model_y(f[band], p)
    err = {}
    for name, (i, j) in (("y11", (0, 0)), ("y12", (0, 1)), ("y21", (1, 0)), ("y22", (1, 1))):
        meas = y2[band, i, j]
        err[name] = float(np.max(np.abs(m[:, i, j] - meas) / np.abs(meas)))
    return p, err


def model_y(f, p):
    """The model cell's Y (n x 2 x 2), by nodal analysis of its network."""
    w = 2 * np.pi * np.asarray(f)
    out = np.empty((len(w), 2, 2), complex)
    for n, wn in enumerate(w):
        s = 1j * wn
        gin, gr = p["g_in"], 1 / p["r_in"]
        ys = s * p["c_s"] / (1 + s * p["r_s"] * p["c_s"]) if p["c_s"] > 0 else 0
        gmx = p["gm"] / (1 + s * p["tau_x"])
        # nodes b, c, bi; currents into each
        a = np.array([[gin + gr, 0, -gr],
                      [0, p["g_out"] + s * p["c_out"] + ys + s * p["c_bc"], gmx - s * p["c_bc"]],
                      [-gr, -s * p["c_bc"], gr + s * (p["c_pi"] + p["c_bc"])]], complex)
        # Y of ports b, c: eliminate bi
        yy = a[:2, :2] - np.outer(a[:2, 2], a[2, :2]) / a[2, 2]
        out[n] = yy
    return out
