#!/usr/bin/python3
import csv
import math
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

HELDOUT = [
    "index", "kind", "width_um", "space_um",
    "c_self_solved", "c_couple_solved", "c_self_table", "c_couple_table",
    "c_self_error_pct", "c_couple_error_pct",
]
SAMPLES = ["index", "width_um", "space_um", "c_self", "c_couple"]
REFINEMENT = [
    "layer", "w_mult", "s_mult", "width_um", "space_um", "setting",
    "nodes", "seconds", "c_self", "c_couple", "order_self", "order_couple",
]
SETTINGS = ["level0", "level1", "level2", "richardson", "table"]
LEVELS = ["level0", "level1", "level2"]


class Garbled(Exception):
    pass


# READING

def fail(path, line, message):
    where = f"{path}:{line}" if line else f"{path}"
    raise Garbled(f"{where}: {message}")


def number(path, line, column, text, positive=False):
    try:
        value = float(text)
    except ValueError:
        fail(path, line, f"{column} '{text}' is not a number")
    if not math.isfinite(value):
        fail(path, line, f"{column} '{text}' is not a finite number")
    if positive and value <= 0.0:
        fail(path, line, f"{column} {text} is not positive")
    return value


def whole(path, line, column, text):
    if not text.isdigit():
        fail(path, line, f"{column} '{text}' is not a whole number")
    return int(text)


# rows with their line numbers
def records(path, columns, maker):
    if not path.is_file():
        fail(path, 0, f"missing ({maker} writes it)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(path, 0, f"unreadable ({error})")
    lines = text.splitlines()
    if not lines:
        fail(path, 0, "empty")
    header = next(csv.reader([lines[0]]))
    if header != columns:
        fail(path, 1, f"header is '{lines[0]}', not '{','.join(columns)}'")
    rows = []
    for line, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(columns):
            fail(path, line, f"{len(fields)} fields, not {len(columns)}")
        rows.append((line, dict(zip(columns, fields))))
    if not rows:
        fail(path, 0, "no rows below the header")
    return rows


def read_heldout(path, maker):
    points = []
    for line, row in records(path, HELDOUT, maker):
        point = {"index": whole(path, line, "index", row["index"])}
        if not row["kind"].strip():
            fail(path, line, "kind is empty")
        point["kind"] = row["kind"]
        for column in HELDOUT[2:8]:
            point[column] = number(path, line, column, row[column], positive=True)
        for column in HELDOUT[8:]:
            point[column] = number(path, line, column, row[column])
        points.append(point)
    return points


def read_samples(path, maker):
    samples = []
    for line, row in records(path, SAMPLES, maker):
        sample = {"index": whole(path, line, "index", row["index"])}
        for column in SAMPLES[1:]:
            sample[column] = number(path, line, column, row[column], positive=True)
        samples.append(sample)
    return samples


# layer, (w_mult, s_mult), setting
def read_refinement(path, maker):
    study = {}
    for line, row in records(path, REFINEMENT, maker):
        layer = row["layer"]
        if not layer.strip():
            fail(path, line, "layer is empty")
        setting = row["setting"]
        if setting not in SETTINGS:
            fail(path, line, f"setting '{setting}' is none of {', '.join(SETTINGS)}")
        entry = {"line": line}
        for column in ["w_mult", "s_mult", "width_um", "space_um", "c_self", "c_couple"]:
            entry[column] = number(path, line, column, row[column], positive=True)
        # extrapolated, no nodes or seconds
        if setting == "richardson":
            for column in ["nodes", "seconds"]:
                if row[column] != "":
                    fail(path, line, f"{column} '{row[column]}' is set on a richardson row")
        else:
            entry["nodes"] = whole(path, line, "nodes", row["nodes"])
            entry["seconds"] = number(path, line, "seconds", row["seconds"])
            if entry["seconds"] < 0.0:
                fail(path, line, f"seconds {row['seconds']} is negative")
        for column in ["order_self", "order_couple"]:
            if setting == "richardson":
                entry[column] = number(path, line, column, row[column], positive=True)
            elif row[column] != "":
                fail(path, line, f"{column} '{row[column]}' is set on a {setting} row")
        geometry = (entry["w_mult"], entry["s_mult"])
        settings = study.setdefault(layer, {}).setdefault(geometry, {})
        if setting in settings:
            fail(path, line, f"{layer} {geometry[0]:g}/{geometry[1]:g} {setting} repeats line {settings[setting]['line']}")
        settings[setting] = entry
    for layer, geometries in study.items():
        for (w_mult, s_mult), settings in geometries.items():
            lacking = [s for s in LEVELS + ["richardson"] if s not in settings]
            if lacking:
                fail(path, 0, f"{layer} {w_mult:g}/{s_mult:g} has no {', '.join(lacking)} row")
    return study


# PLOTS

def save(figure, path, written):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    written.append(path)


def heldout_histogram(kit, layer, points, path, written):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, quantity in zip(axes, ["c_self", "c_couple"]):
        errors = [point[f"{quantity}_error_pct"] for point in points]
        axis.hist(errors, bins=max(5, len(errors) // 2), color="tab:blue", edgecolor="black")
        axis.axvline(0.0, color="black", linewidth=0.8)
        worst = max(errors, key=abs)
        axis.set_title(f"{quantity}, worst {worst:+.2f} %")
        axis.set_xlabel("table - solve (%)")
    axes[0].set_ylabel("held-out points")
    figure.suptitle(f"{kit} {layer}: held-out error, {len(points)} points")
    figure.tight_layout()
    save(figure, path, written)


def sample_plane(kit, layer, samples, points, path, written):
    figure, axis = plt.subplots(figsize=(6, 5))
    widths = [s["width_um"] for s in samples]
    spaces = [s["space_um"] for s in samples]
    axis.scatter(widths, spaces, marker="o", color="tab:blue", label=f"training solves ({len(samples)})", zorder=3)
    for sample in samples:
        axis.annotate(str(sample["index"]), (sample["width_um"], sample["space_um"]),
                      textcoords="offset points", xytext=(4, 4), fontsize=7)
    if points:
        axis.scatter([p["width_um"] for p in points], [p["space_um"] for p in points],
                     marker="x", color="tab:red", label=f"held-out points ({len(points)})", zorder=2)
    axis.set_xscale("log")
    axis.set_yscale("log")
    for scale in [axis.xaxis, axis.yaxis]:
        scale.set_major_formatter(FormatStrFormatter("%g"))
        scale.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("width (um)")
    axis.set_ylabel("spacing (um)")
    axis.set_title(f"{kit} {layer}: samples over the (w, s) plane")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    save(figure, path, written)


def convergence(kit, layer, geometries, path, written):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for axis, quantity in zip(axes, ["c_self", "c_couple"]):
        for (w_mult, s_mult), settings in sorted(geometries.items()):
            reference = settings["richardson"][quantity]
            nodes = [settings[level]["nodes"] for level in LEVELS]
            offsets = [100.0 * (settings[level][quantity] / reference - 1.0) for level in LEVELS]
            lines = axis.plot(nodes, offsets, marker="o", label=f"w {w_mult:g}x, s {s_mult:g}x")
            if "table" in settings:
                table = settings["table"]
                axis.plot([table["nodes"]], [100.0 * (table[quantity] / reference - 1.0)],
                          marker="*", markersize=11, linestyle="none", color=lines[0].get_color())
        axis.axhline(0.0, color="black", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_xlabel("mesh nodes")
        axis.set_ylabel(f"{quantity} over extrapolated - 1 (%)")
        axis.set_title(f"{quantity}: levels 0 to 2 (o), table setting (*)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].legend(loc="best", fontsize=7)
    figure.suptitle(f"{kit} {layer}: refinement against the Richardson value")
    figure.tight_layout()
    save(figure, path, written)


# MAIN

def folders(path):
    return sorted(entry for entry in path.iterdir() if entry.is_dir()) if path.is_dir() else []


def main(arguments):
    if len(arguments) > 1:
        raise Garbled("usage: plots.py [BUILD]")
    build = Path(arguments[0] if arguments else "build")
    out = build / "plots"

    fits = [(kit.name, layer.name, layer) for kit in folders(build / "fit") for layer in folders(kit)]
    refinement_root = build / "refinement"
    studies = sorted(refinement_root.glob("*.csv")) if refinement_root.is_dir() else []
    if not fits and not studies:
        raise Garbled(f"{build}: no kit and layer under {build / 'fit'} nor a study under {refinement_root}")

    # read every file first
    fitted = []
    for kit, layer, folder in fits:
        points = read_heldout(folder / "heldout.csv", f"udcap heldout --kit {kit} --layer {layer}")
        samples = read_samples(folder / "samples.csv", f"udcap fit --kit {kit} --layer {layer}")
        fitted.append((kit, layer, points, samples))
    refined = [(path.stem, read_refinement(path, f"udcap refine --kit {path.stem}")) for path in studies]

    # draw into a fresh folder
    if out.exists():
        shutil.rmtree(out)
    written = []
    for kit, layer, points, samples in fitted:
        heldout_histogram(kit, layer, points, out / kit / f"{layer}_heldout.png", written)
        sample_plane(kit, layer, samples, points, out / kit / f"{layer}_samples.png", written)
    for kit, study in refined:
        for layer, geometries in sorted(study.items()):
            convergence(kit, layer, geometries, out / kit / f"{layer}_refinement.png", written)
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Garbled as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
