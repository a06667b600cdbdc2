"""Shared pieces of the datasheet's plot scripts."""

import datetime
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

SIZE_LIMIT = 80_000
DPI = 100

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 9,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "grid.alpha": 0.5,
    "lines.linewidth": 0.9,
    "figure.dpi": DPI,
})


class RunError(Exception):
    pass


def need(path):
    """The path, or a RunError naming it."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing; rerun the run it belongs to")
    return path


def run_date(folder, *, date_file=None, log=None):
    """Date of a run: its date file where the make target writes one, else the day its log
    was last written (UTC)."""
    if date_file is not None:
        text = need(date_file).read_text().strip()
        try:
            datetime.date.fromisoformat(text)
        except ValueError:
            raise RunError(f"{date_file} holds '{text}', not a date") from None
        return text
    stamp = need(log).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def footer(figure, folder, date, extra=""):
    text = f"{relative(folder)}, {date}"
    if extra:
        text += f", {extra}"
    figure.text(0.995, 0.004, text, ha="right", va="bottom", fontsize=6.5, color="0.35")


def save(figure, path):
    """Write the figure as a palette PNG, which keeps line plots well under the size limit."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    path = Path(path)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"{relative(path)}: {size / 1000:.1f} kB")
    if size > SIZE_LIMIT:
        raise RunError(f"{path} is {size} bytes, over the {SIZE_LIMIT} byte limit")


def main_guard(name, main, *errors):
    """Run main, turning the expected failures into a message and exit status 1."""
    import adc_metrics

    try:
        main()
    except (RunError, adc_metrics.MetricsError, OSError, *errors) as error:
        sys.exit(f"{name}: {error}")
