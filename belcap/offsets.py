"""Offset distributions of the trim bench, as a table and a histogram plot, from the figures that
belcap trim printed for each mismatch sample of a signoff run."""

import csv
import io
import math
import re
import shlex
import sys
from pathlib import Path
from xml.sax.saxutils import escape

import numpy as np

from belcap.arguments import Parser, UsageError
from belcap.parsing import parse_number

BENCH = "trim"
FIGURES = ("vos_mv", "vos_untrimmed_ratio", "code", "untrimmed_mv", "half_range_mv", "step_mv",
           "residual_0p5_mv", "residual_0p1_mv")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
LIMIT_MV = 1.0

# belcap trim prints five digits
ROUNDING = 1e-4

# samples that the run records
RUN_ROWS = ("offset_trimmed", "trim_range")
RUN_SAMPLE = re.compile(r"(\w+) sample (\d+)")
RUN_STATISTIC = re.compile(r"(\w+), \w+ of (\d+) samples")

# figures of one corner as csv
CSV_COLUMNS = ("corner", "sample", *FIGURES)
CSV_SAMPLES = "# samples of the run:"


class OffsetsError(Exception):
    pass


def check_figures(values, where):
    """Every figure that the rows and the table use must be there and finite, and vos_mv must be the
    larger residual magnitude."""
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise OffsetsError(f"{where}: no {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in FIGURES):
        raise OffsetsError(f"{where}: a figure is not finite")
    trimmed = values["vos_mv"]
    larger = max(abs(values["residual_0p5_mv"]), abs(values["residual_0p1_mv"]))
    if trimmed < 0:
        raise OffsetsError(f"{where}: vos_mv {trimmed:g} is negative")
    if not math.isclose(trimmed, larger, rel_tol=ROUNDING):
        raise OffsetsError(f"{where}: vos_mv {trimmed:g} is not the larger residual magnitude, {larger:g}")
    return values


def read_sample(text, where):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise OffsetsError(f"{where}: '{line.strip()}' holds no number") from None
    return check_figures(values, where)


def run_samples(spec):
    """Sample numbers by corner, as the values.csv of the run lists them in the trim rows."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise OffsetsError(f"{path} does not exist, so the samples of the run are unknown")
    listed, counts = {}, {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not {"row", "where"} <= set(reader.fieldnames or ()):
            raise OffsetsError(f"{path}: no columns row and where")
        for row in reader:
            if row["row"] not in RUN_ROWS:
                continue
            where = row["where"] or ""
            if match := RUN_SAMPLE.fullmatch(where):
                listed.setdefault(match[1], set()).add(int(match[2]))
            elif match := RUN_STATISTIC.fullmatch(where):
                counts.setdefault(match[1], set()).add(int(match[2]))
            else:
                raise OffsetsError(f"{path}: unreadable place '{where}' of row {row['row']}")
    if not listed:
        raise OffsetsError(f"{path} lists no sample of the rows {' and '.join(RUN_ROWS)}")
    for corner, count in counts.items():
        if count != {len(listed.get(corner, ()))}:
            raise OffsetsError(f"{path}: a statistic of {' or '.join(map(str, sorted(count)))} samples at {corner}, "
                               f"but {len(listed.get(corner, ()))} samples listed")
    return listed


def check_samples(corners, listed, source):
    """The samples found must be exactly those that the run lists."""
    for corner in sorted(set(corners) | set(listed)):
        found, expected = set(corners.get(corner, ())), listed.get(corner, set())
        if missing := sorted(expected - found):
            raise OffsetsError(f"{source}: {len(found)} samples at {corner} of the run's {len(expected)}, no "
                               + ", ".join(f"{corner} sample {number}" for number in missing))
        if extra := sorted(found - expected):
            raise OffsetsError(f"{source}: " + ", ".join(f"{corner} sample {number}" for number in extra)
                               + " is not a sample of the run")


def collect(spec):
    """Samples by corner and number, from a run folder's spec folder."""
    folder = Path(spec) / BENCH
    if not folder.is_dir():
        raise OffsetsError(f"{folder} does not exist")
    listed = run_samples(spec)
    corners = {}
    for sample in folder.iterdir():
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        corner, number = match[1], int(match[2])
        log = sample / "command.log"
        if not log.is_file():
            raise OffsetsError(f"{log} does not exist")
        corners.setdefault(corner, {})[number] = read_sample(log.read_text(errors="replace"), f"{corner} sample {number} ({log})")
    check_samples(corners, listed, folder)
    return {corner: dict(sorted(corners[corner].items())) for corner in sorted(corners)}


def write_csv(folder, corner, samples, source):
    path = Path(folder) / f"offsets_{corner}.csv"
    text = io.StringIO()
    text.write(f"# generated by belcap offsets from {source}, do not edit\n")
    text.write(f"{CSV_SAMPLES} {' '.join(map(str, samples))}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for number, values in samples.items():
        writer.writerow([corner, number, *(repr(values[name]) for name in FIGURES)])
    path.write_text(text.getvalue())
    return path


def read_csv(path):
    """Samples of one corner from a file that write_csv wrote, checked as a run's spec folder is."""
    path = Path(path)
    if not path.is_file():
        raise OffsetsError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    records = [line[len(CSV_SAMPLES):].split() for line in lines if line.startswith(CSV_SAMPLES)]
    if len(records) != 1 or not all(re.fullmatch(r"\d+", field) for field in records[0]):
        raise OffsetsError(f"{path}: expected one line '{CSV_SAMPLES} N N ...'")
    rows = list(csv.reader(line for line in lines if line and not line.startswith("#")))
    if not rows or tuple(rows[0]) != CSV_COLUMNS:
        raise OffsetsError(f"{path}: the columns are not {', '.join(CSV_COLUMNS)}")
    corners = {}
    for row in rows[1:]:
        if len(row) != len(CSV_COLUMNS) or not re.fullmatch(r"\w+", row[0]) or not re.fullmatch(r"\d+", row[1]):
            raise OffsetsError(f"{path}: unreadable row '{','.join(row)}'")
        corner, number = row[0], int(row[1])
        where = f"{corner} sample {number} ({path})"
        if number in corners.setdefault(corner, {}):
            raise OffsetsError(f"{where}: more than one row")
        values = {name: parse_number(field, OffsetsError, f"{where}: {name}") for name, field in zip(FIGURES, row[2:])}
        corners[corner][number] = check_figures(values, where)
    if len(corners) != 1:
        raise OffsetsError(f"{path}: {len(corners)} corners, not one")
    corner = next(iter(corners))
    check_samples(corners, {corner: {int(field) for field in records[0]}}, path)
    return {corner: dict(sorted(corners[corner].items()))}


def summary(samples):
    """Statistics of one corner; sigma is the sample deviation (n - 1), as the signoff statistic uses."""
    if len(samples) < 2:
        raise OffsetsError(f"{len(samples)} sample is too few for a deviation")

    def column(name):
        return np.array([values[name] for values in samples])

    untrimmed, ratio = column("untrimmed_mv"), column("vos_untrimmed_ratio")
    low, high = column("residual_0p5_mv"), column("residual_0p1_mv")
    trimmed = column("vos_mv")
    mean, sigma = ratio.mean(), ratio.std(ddof=1)
    coverage = max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))
    return {
        "samples": len(samples),
        "untrimmed_mean_mv": untrimmed.mean(),
        "untrimmed_sigma_mv": untrimmed.std(ddof=1),
        "half_range_mv": column("half_range_mv").mean(),
        "step_mv": column("step_mv").mean(),
        "coverage": coverage,
        "residual_0p5_worst_mv": low[np.argmax(np.abs(low))],
        "residual_0p1_sigma_mv": high.std(ddof=1),
        "residual_0p1_worst_mv": high[np.argmax(np.abs(high))],
        "trimmed_worst_mv": trimmed.max(),
        "within_limit": int(np.sum(trimmed <= LIMIT_MV)),
        "codes": (int(column("code").min()), int(column("code").max())),
    }


def table(corners):
    lines = [
        "| corner | samples | untrimmed mean, sigma | half range | step | 3-sigma coverage | worst residual at 0.5 V "
        "| residual at 0.1 V, sigma and worst | worst trimmed offset | samples within 1 mV | codes |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, samples in corners.items():
        statistics = summary(list(samples.values()))
        lines.append(
            f"| {corner} | {statistics['samples']} "
            f"| {statistics['untrimmed_mean_mv']:.2f} mV, {statistics['untrimmed_sigma_mv']:.2f} mV "
            f"| {statistics['half_range_mv']:.2f} mV | {statistics['step_mv']:.3f} mV | {statistics['coverage']:.2f} "
            f"| {statistics['residual_0p5_worst_mv']:.2f} mV "
            f"| {statistics['residual_0p1_sigma_mv']:.2f} mV, {statistics['residual_0p1_worst_mv']:.2f} mV "
            f"| {statistics['trimmed_worst_mv']:.2f} mV | {statistics['within_limit']} "
            f"| {statistics['codes'][0]} to {statistics['codes'][1]} |")
    return "\n".join(lines)


# plot

SERIES = (("untrimmed_mv", "untrimmed, 0.5 V", "#888888"), ("residual_0p5_mv", "trimmed, 0.5 V", "#1f5fbf"),
          ("residual_0p1_mv", "trimmed, 0.1 V", "#c0392b"))
PANEL_W, PANEL_H, MARGIN = 560, 150, 50
BIN_MV = 1.0


def svg(corners, title, command):
    """Histograms in 1 mV bins, one panel a corner, the three series side by side in each bin."""
    offsets = [values[name] for samples in corners.values() for values in samples.values() for name, _label, _colour in SERIES]
    span = max(2.0, np.ceil(max(abs(offset) for offset in offsets)))
    edges = np.arange(-span, span + BIN_MV, BIN_MV)
    counts = {corner: [np.histogram([values[name] for values in samples.values()], edges)[0] for name, _label, _colour in SERIES]
              for corner, samples in corners.items()}
    peak = max(int(histogram.max()) for series in counts.values() for histogram in series)
    width, height = PANEL_W + 2 * MARGIN, len(corners) * (PANEL_H + MARGIN) + 2 * MARGIN
    scale_x = PANEL_W / (edges[-1] - edges[0])
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
           '<!-- generated by belcap offsets from the trim bench figures with the command in desc, do not edit -->',
           f'<desc>{escape(command)}</desc>',
           f'<text x="{MARGIN}" y="20" font-size="13">{escape(title)}</text>']
    for index, (name, label, colour) in enumerate(SERIES):
        out.append(f'<rect x="{MARGIN + 170 * index}" y="30" width="10" height="10" fill="{colour}"/>'
                   f'<text x="{MARGIN + 170 * index + 14}" y="39">{label}</text>')
    for row, (corner, series) in enumerate(counts.items()):
        top = MARGIN + 10 + row * (PANEL_H + MARGIN)
        base = top + PANEL_H
        out.append(f'<text x="{MARGIN}" y="{top - 4}">{corner}, {len(corners[corner])} samples</text>')
        out.append(f'<line x1="{MARGIN}" y1="{base}" x2="{MARGIN + PANEL_W}" y2="{base}" stroke="black"/>')
        for limit in (-LIMIT_MV, LIMIT_MV):
            x = MARGIN + (limit - edges[0]) * scale_x
            out.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{base}" stroke="black" stroke-dasharray="3,3"/>')
        bar = BIN_MV * scale_x / len(SERIES)
        for index, (_name, _label, colour) in enumerate(SERIES):
            for left, count in zip(edges[:-1], series[index]):
                if count:
                    tall = PANEL_H * count / peak
                    x = MARGIN + (left - edges[0]) * scale_x + index * bar
                    out.append(f'<rect x="{x:.1f}" y="{base - tall:.1f}" width="{bar:.1f}" height="{tall:.1f}" fill="{colour}"/>')
        pitch = 5.0 if span > 10 else 1.0
        for tick in np.arange(np.ceil(edges[0] / pitch) * pitch, edges[-1] + 1e-9, pitch):
            x = MARGIN + (tick - edges[0]) * scale_x
            out.append(f'<text x="{x:.1f}" y="{base + 14}" text-anchor="middle">{tick:g}</text>')
    out.append(f'<text x="{MARGIN + PANEL_W / 2}" y="{height - 10}" text-anchor="middle">offset (mV); '
               f'dashed lines at the 1 mV limit; bar height up to {peak} samples</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="belcap offsets", description="offset distributions of the trim bench")
    parser.add_argument("runs", nargs="+", help="spec folders of signoff runs (build/signoff/NAME/spec), or files that --csv wrote")
    parser.add_argument("--svg", help="write the histograms here")
    parser.add_argument("--title", default="Comparator offset over mismatch samples", help="title of the plot")
    parser.add_argument("--csv", metavar="FOLDER", help="write the figures of each corner to FOLDER/offsets_CORNER.csv")
    try:
        args = parser.parse_args(argv)
        corners, sources = {}, {}
        for run in args.runs:
            found = read_csv(run) if run.endswith(".csv") else collect(run)
            for corner, samples in found.items():
                if corner in corners:
                    raise OffsetsError(f"corner {corner} is in more than one input")
                corners[corner], sources[corner] = samples, run
        text = table(corners)
        if args.svg:
            Path(args.svg).write_text(svg(corners, args.title, shlex.join(["belcap", "offsets", *argv])))
        if args.csv:
            Path(args.csv).mkdir(parents=True, exist_ok=True)
            for corner, samples in corners.items():
                write_csv(args.csv, corner, samples, sources[corner])
    except UsageError as error:
        print(f"belcap offsets: {error}", file=sys.stderr)
        return 2
    except (OffsetsError, OSError, UnicodeDecodeError, csv.Error) as error:
        print(f"belcap offsets: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
