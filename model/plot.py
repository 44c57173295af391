"""S21 of the model against the transistors from the model bench's run folders (make model-png)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sp  # noqa: E402


def main(out, title, runs):
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    for i, run in enumerate(runs):
        corner, folder = run.split("=", 1)
        folder = Path(folder)
        for name, style in (("devra.s2p", "-"), ("model.s2p", "--")):
            f, s = sp.read_touchstone(folder / name)
            keep = f <= 30e9
            label = f"{corner} {'transistors' if name == 'devra.s2p' else 'model'}"
            ax.plot(f[keep] / 1e9, 20 * np.log10(np.abs(s[keep, 1, 0])), style, color=f"C{i}", label=label)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot.py OUT.png TITLE CORNER=RUNFOLDER ...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
