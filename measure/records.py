import re
import statistics
import tomllib
from pathlib import Path

from measure import MeasureError
from measure.corners import worst_corner
from measure.spice import NUMBER

TYPICAL = "tt"
FIGURE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER.pattern})(\s.*)?")
SUFFIXES = {"db": "dB", "dbm": "dBm", "ua": "uA", "ma": "mA", "us": "us", "ns": "ns", "v": "V", "mw": "mW"}


# ROWS OF THE CONFIGURATION
def spec_rows(config):
    settings = tomllib.loads(Path(config).read_text())
    includes = settings.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(include)
    return rows + settings.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def figure_unit(figure, rows):
    units = [row["unit"] for row in rows if row["figure"] == figure and "unit" in row]
    suffix = re.search(r"_([a-z]+)$", figure)
    return units[0] if units else SUFFIXES.get(suffix[1] if suffix else "", "")


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def status(row, value):
    met = "met" if meets(row, value) else "missed"
    return f"{met} (stretch)" if row.get("stretch") else met


def applies(row, corner, sampled):
    if row.get("samples") and not sampled:
        return False
    return corner in row.get("corners", [TYPICAL] if row.get("samples") else [corner])


# WHAT SIGNOFF SIM LEAVES
def printed_line(log, label):
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing, so the run was not made")
    lines = log.read_text(errors="replace").splitlines()
    found = [line[len(label) + 2:] for line in lines if line.startswith(f"{label}: ")]
    if len(found) != 1:
        raise MeasureError(f"signoff printed {len(found)} lines for {label} ({lines[-1] if lines else 'no output'})")
    return found[0]


def bench_figures(log, label):
    text = printed_line(log, label)
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        if not re.fullmatch(r"\w+", name) or not NUMBER.fullmatch(value):
            raise MeasureError(f"signoff reports {label} as {text}")
        figures[name] = float(value)
    return figures


def sample_figures(folder):
    # signoff reads a deck's figures from run.log, its post script's from post.log and a command's from command.log
    folder = Path(folder)
    if (folder / "run.log").is_file():
        logs = [folder / "run.log", folder / "post.log"]
    elif (folder / "command.log").is_file():
        logs = [folder / "command.log"]
    else:
        raise MeasureError(f"{folder}/run.log is missing, and so is command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines() if log.is_file() else []:
            if match := FIGURE.fullmatch(line):
                figures[match[1]] = float(match[2])
    return figures


def run_figures(out, bench, corner, count):
    log = Path(out) / "sim.log"
    if not count:
        return [bench_figures(log, f"{bench} {corner}")]
    summary = printed_line(log, f"{bench} {corner} mismatch")
    if re.match(r"\d+ of \d+ runs failed", summary):
        raise MeasureError(f"signoff reports {summary}")
    folders = list((Path(out) / "spec" / bench).glob(f"{corner}_sample_*"))
    if len(folders) != count:
        raise MeasureError(f"the run left {len(folders)} samples, not {count}")
    return [sample_figures(folder) for folder in folders]


# SAMPLES
def spread(values, toward):
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples give no standard deviation")
    _, worst = worst_corner(toward, enumerate(values))
    mean, deviation = statistics.fmean(values), statistics.stdev(values)
    return mean, deviation, worst, mean - 3 * deviation if toward == "min" else mean + 3 * deviation
