"""Reading the plot data files and drawing the run's footnote."""

import io
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

HERE = Path(__file__).resolve().parent
DOC = HERE.parent


def read(name):
    """A data file's run line and its rows of words; a file with no run line or no rows fails."""
    path = HERE / "data" / name
    runs, rows = [], []
    for line in path.read_text().splitlines():
        if line.startswith("# run:") or line.startswith("# CI run:"):
            runs.append(line.split(":", 1)[1].strip())
        elif line.strip() and not line.startswith("#"):
            rows.append(line.split())
    if not runs or not rows:
        raise SystemExit(f"{path}: no run line or no rows")
    return runs, rows


def header(name, key):
    """The words after '# key' in a data file."""
    for line in (HERE / "data" / name).read_text().splitlines():
        if line.startswith(f"# {key} "):
            return line.split()[2:]
    raise SystemExit(f"{name}: no '# {key}' line")


def figure(width=6.4, height=3.6, columns=1):
    return plt.subplots(1, columns, figsize=(width, height), dpi=100)


def label(axes, xlabel, ylabel, title, **legend):
    """Axis labels, title, grid and legend as every plot of the sheet draws them."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(**legend)


def save(fig, name, runs):
    """Footnote with the runs, then the PNG in doc/."""
    text = "\n".join(run if len(run) < 150 else run[:147] + "..." for run in runs)
    fig.text(0.01, 0.005, text, fontsize=5.5, va="bottom", ha="left", color="0.35")
    fig.tight_layout(rect=(0, 0.035 * (len(runs) + 1), 1, 1))
    # a 64-colour palette keeps each plot near 30 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(DOC / name, optimize=True)
    print(f"wrote doc/{name} ({(DOC / name).stat().st_size // 1024} kB)")
