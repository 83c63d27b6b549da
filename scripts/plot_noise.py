"""Output phase noise by source from a jitter run folder (doc/phase_noise.png)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LABELS = {
    "int_ring": "integrating ring",
    "int_ring_mirror": "its mirror",
    "int_ring_bias": "its bias",
    "line": "delay line",
    "v2i_filter": "filter and V-to-I",
    "main_ring": "main ring",
    "other_bias": "other bias",
    "detectors": "detectors and divider",
    "reference": "reference",
}


def plot(spectra, output, title):
    frequency = np.asarray(spectra["frequency"])
    parts = spectra["output_dbc"]
    missing = [name for name in LABELS if name not in parts]
    if missing:
        raise ValueError(f"spectra lack {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(frequency)
    for name, label in LABELS.items():
        level = np.asarray(parts[name])
        total += 10 ** (level / 10)
        axes.semilogx(frequency, level, linewidth=1.2, label=label)
    axes.semilogx(frequency, 10 * np.log10(total), "k", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(-170, 10 * np.log10(total).min() - 40), 10 * np.log10(total).max() + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of scripts/jitter.py")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    parser.add_argument("--title", default="spanlock at 0.6 GHz, tt, estimate from ring sensitivities and device noise")
    args = parser.parse_args(argv)
    path = Path(args.run) / "spectra.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run scripts/jitter.py first")
    plot(json.loads(path.read_text()), args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
