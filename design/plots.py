"""Datasheet plots."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.report import MeasureError  # noqa: E402
from measure.sparam import determinant, rollett_k  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

OUTPUT = ROOT / "doc" / "sparam_tt.png"
RUN = ROOT / "build" / "signoff" / "saddlenoise.sim.sparam" / "spec" / "sparam" / "tt"


def say(text):
    """Print one progress line."""
    print(text, flush=True)


def plot(table, path):
    """Plot S21, S11 and S22 about the band, and K and |delta| over the whole sweep."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequency = table.scale / 1e9
    s11, s21, s12, s22 = (table.complex(name) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
    k, delta = rollett_k(s11, s21, s12, s22), determinant(s11, s21, s12, s22)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    near = (frequency >= 1.5) & (frequency <= 3.5)
    for values, label in ((s21, "S21"), (s11, "S11"), (s22, "S22")):
        left.plot(frequency[near], 20 * np.log10(abs(values[near])), label=label)
    left.axvspan(2.400, 2.4835, color="0.85")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_title("S-parameters, tt, drawn blocks extracted")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=8)
    right.semilogx(frequency, np.minimum(k, 10), label="K (clipped at 10)")
    right.semilogx(frequency, abs(delta), label="|delta|")
    right.axhline(1.0, color="k", linewidth=0.8)
    right.set_xlabel("frequency (GHz)")
    right.set_title("Rollett stability, tt, drawn blocks extracted")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    """Run the sparam bench at typical on the drawn blocks, extracted, and write the datasheet's plot."""
    command = ["signoff", "sim", "signoff/saddlenoise.toml", "sparam", "--corner", "tt"]
    say(f"plots: {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise MeasureError(f"signoff sim failed with status {done.returncode}: {done.stdout[-500:]}")
        table = read_wrdata(RUN / "sparam.dat")
        say(f"plots: {len(table.scale)} points read")
        plot(table, OUTPUT)
    except MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1
    say(f"plots: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
