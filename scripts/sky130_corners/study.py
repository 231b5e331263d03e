#!/usr/bin/python3
import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[2]
UDCAP = PROJECT / "target/release/udcap"
KIT = "sky130A"
SIGNOFF_KIT = "sky130"
CELL = "sky130_fd_sc_hd__inv_2"
CORNERS = ("tt", "ss", "ff")
MODEL_SETS = ("combined", "original")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFERENCE_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
JOBS = 2                  # ngspice runs at a time
MEDIAN_AGREEMENT = 0.01   # percentage points between our reading of reference.CORNER.csv and signoff's figure
CELL_CHECK = 0.01         # whole-cell current over fingers x device current, away from 1
KIT_FLOOR_PS = 1e-3       # signoff divides by the kit's value, or by this where it is smaller


class StudyError(Exception):
    pass


def fail(message):
    raise StudyError(message)


def say(message):
    print(f"sky130 corners: {message}", file=sys.stderr, flush=True)


# PROJECT FILES

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")


def conditions():
    cases = read_toml(PROJECT / "benches/cases.toml")
    corners = cases.get("corner", {}).get(KIT, {})
    found = {}
    for corner in CORNERS:
        entry = corners.get(corner)
        if entry is None or not all(key in entry for key in ("vdd", "temp", "models")):
            fail(f"benches/cases.toml: corner.{KIT}.{corner} needs vdd, temp and models")
        found[corner] = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"]), "models": entry["models"]}
    return found


def expand(value, source):
    expanded = os.path.expandvars(value)
    if "$" in expanded:
        fail(f"{source}: '{value}' names a variable that is not set")
    return Path(expanded)


def kit_config():
    return read_toml(PROJECT / f"kits/{KIT}.toml")


# The combined set is the one that kits/sky130A.toml names. The original micro-binned set lies in
# the kit's ngspice folder and has the same tt, ss and ff sections.
def model_sets(kit):
    source = f"kits/{KIT}.toml"
    for key in ("spice_models", "folder"):
        if key not in kit:
            fail(f"{source} has no {key}")
    sets = {
        "combined": expand(kit["spice_models"], source),
        "original": expand(kit["folder"], source) / "libs.tech/ngspice/sky130.lib.spice",
    }
    for name, path in sets.items():
        if not path.is_file():
            fail(f"the {name} model file {path} is missing")
    return sets


def spiceinit(kit):
    path = expand(kit.get("spiceinit", ""), f"kits/{KIT}.toml")
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    lines = ["set num_threads=1"]
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if "$" in line:
            fail(f"{path}: '{line}' names a variable")
        lines.append(line)
    return "\n".join(lines) + "\n"


def power_pins():
    cells = read_toml(PROJECT / "benches/cells.toml")
    power = cells.get("power", {}).get(KIT)
    pins = cells.get("cell", {}).get(CELL)
    if power is None or pins is None:
        fail(f"benches/cells.toml needs power.{KIT} and cell.{CELL}")
    return power, pins


# TEMPLATES

# Fails on a placeholder without a value and on a value without a placeholder, as udcap does.
def render(template, values):
    used = set()

    def place(match):
        name = match.group(1).strip()
        if name not in values:
            fail(f"template: no value for placeholder {{{{{name}}}}}")
        used.add(name)
        return str(values[name])

    if template.count("{{") != template.count("}}"):
        fail("template: '{{' and '}}' do not pair")
    text = re.sub(r"\{\{(.*?)\}\}", place, template)
    unused = sorted(set(values) - used)
    if unused:
        fail(f"template: value '{unused[0]}' has no placeholder")
    return text


# EXTRACTED NETLIST

def netlist_path():
    path = PROJECT / "build/extracted" / f"{CELL}.spice"
    if not path.is_file():
        fail(f"{path} is missing; write it with `signoff extract signoff/{KIT}.toml {CELL}` from the project root")
    return path


def devices(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        fail(f"{path}: no subcircuit {cell}")
    ports = lines[start].split()[2:]
    found = {"nfet": [], "pfet": []}
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        letter = words[0][0].lower()
        if letter == "c":
            continue
        if letter != "x" or len(words) < 6:
            fail(f"{path}:{number}: not a transistor or a capacitor: {line.strip()}")
        model = words[5]
        polarity = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
        if polarity is None:
            fail(f"{path}:{number}: {model} is neither an nfet nor a pfet")
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            fail(f"{path}:{number}: {model} has no w or l")
        found[polarity].append((model, parameters["w"], parameters["l"]))
    else:
        fail(f"{path}: subcircuit {cell} has no .ends")
    result = {}
    for polarity, fingers in found.items():
        if not fingers:
            fail(f"{path}: {cell} has no {polarity}")
        if len(set(fingers)) != 1:
            fail(f"{path}: the {polarity} fingers of {cell} differ: " + ", ".join(f"{m} w={w} l={l}" for m, w, l in sorted(set(fingers))))
        model, width, length = fingers[0]
        result[polarity] = {"model": model, "w": width, "l": length, "fingers": len(fingers)}
    return ports, result


def instance(name, ports, power, nodes):
    line = [name]
    for port in ports:
        if port in power["vdd"]:
            line.append("supply")
        elif port in power["ground"]:
            line.append("0")
        elif port in nodes:
            line.append(nodes[port])
        else:
            fail(f"{CELL}: no node for port {port}")
    return " ".join(line + [CELL])


# IDSAT

def idsat_deck(template, name, models, section, corner, netlist, ports, found, power, pins):
    return render(template, {
        "title": f"* Idsat of the {CELL} transistors, {name} models ({models}), section {section}",
        "temp": f"{corner['temp']:g}",
        "vdd": f"{corner['vdd']:g}",
        "models": models,
        "section": section,
        "netlist": netlist,
        "nfet_model": found["nfet"]["model"],
        "nfet_w": found["nfet"]["w"],
        "nfet_l": found["nfet"]["l"],
        "pfet_model": found["pfet"]["model"],
        "pfet_w": found["pfet"]["w"],
        "pfet_l": found["pfet"]["l"],
        "pull_down": instance("xpull_down", ports, power, {pins["input"]: "supply", pins["output"]: "pull_down"}),
        "pull_up": instance("xpull_up", ports, power, {pins["input"]: "0", pins["output"]: "pull_up"}),
    })


def read_idsat(text, found, source):
    names = ("idsat_nfet", "idsat_pfet", "cell_nfet", "cell_pfet")
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            fail(f"{source}: {name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            fail(f"{source}: {name} = {value} is not a number")
    for name in names:
        if name not in values:
            fail(f"{source}: no {name}")
        if not (math.isfinite(values[name]) and values[name] > 0):
            fail(f"{source}: {name} = {values[name]:g}, a positive current was expected")
    result = {}
    for polarity in ("nfet", "pfet"):
        fingers = found[polarity]["fingers"]
        ratio = values[f"cell_{polarity}"] / (fingers * values[f"idsat_{polarity}"])
        if abs(ratio - 1) > CELL_CHECK:
            fail(f"{source}: the whole cell's {polarity} current is {ratio:.4f} times {fingers} fingers of the lone device, outside 1 +- {CELL_CHECK:g}")
        result[polarity] = values[f"idsat_{polarity}"]
        result[f"{polarity}_check"] = ratio
    return result


def run_ngspice(folder, deck, init):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "idsat.sp").write_text(deck)
    started = time.monotonic()
    with open(folder / "idsat.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "idsat.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        fail(f"{folder}/idsat.sp: ngspice exited with {done.returncode}; see {folder}/idsat.log")
    return (folder / "idsat.log").read_text(), time.monotonic() - started


# CHARACTERISATION

def make_root(folder, models):
    source = PROJECT / f"kits/{KIT}.toml"
    text = source.read_text()
    lines = [line for line in text.splitlines() if line.split("=", 1)[0].strip() == "spice_models"]
    if len(lines) != 1:
        fail(f"{source}: expected one spice_models line, found {len(lines)}")
    (folder / "kits").mkdir(parents=True)
    (folder / "kits" / f"{KIT}.toml").write_text(text.replace(lines[0], f'spice_models = "{models}"'))
    for name in ("benches", "decks", "tables"):
        (folder / name).symlink_to(PROJECT / name)
    (folder / "build").mkdir()
    (folder / "build/extracted").symlink_to(PROJECT / "build/extracted")


def characterise(root, corner):
    command = [str(UDCAP), "lib", "--kit", KIT, "--corner", corner, "--cell", CELL, "--jobs", str(JOBS)]
    log = root / f"lib-{corner}.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=root, env=dict(os.environ, UDCAP_ROOT=str(root)), stdout=subprocess.PIPE, stderr=stream, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - started
    if done.returncode:
        fail(f"`udcap lib --corner {corner}` in {root} exited with {done.returncode}; see {log}")
    printed = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    libraries = [line for line in printed if line.endswith(".lib")]
    if len(libraries) != 1:
        fail(f"`udcap lib --corner {corner}` in {root} printed {printed!r}, not one .lib path")
    path = Path(libraries[0])
    path = path if path.is_absolute() else root / path
    if not path.is_file():
        fail(f"`udcap lib --corner {corner}` printed {path}, which is missing")
    if not path.resolve().is_relative_to(root.resolve()):
        fail(f"`udcap lib --corner {corner}` wrote {path}, outside the scratch root {root}")
    return path, seconds


# SIGNOFF

def signoff_config(root, libraries, corners):
    lines = [
        "# Written by scripts/sky130_corners/study.py: one model set's inv_2 Liberty at tt, ss and ff.",
        'kind = "models"',
        f'kit = "{SIGNOFF_KIT}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        'parasitics = "c"',
    ]
    for corner in CORNERS:
        lines += [
            "",
            "[[corner]]",
            f'name = "{corner}"',
            f'process = "{corners[corner]["models"]}"',
            f"vdd = {corners[corner]['vdd']:.2f}",
            f"temp = {corners[corner]['temp']:g}",
            f'lib = ["{os.path.relpath(libraries[corner], root)}"]',
        ]
    path = root / "corners.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_signoff(root, config):
    log = root / "signoff.log"
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "run", config.name, "--only", "reference"], cwd=root, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    # a missed median ends in SIGNOFF FAIL with exit 1, and the report still holds every figure
    if done.returncode not in (0, 1):
        fail(f"signoff run {config} exited with {done.returncode}; see {log}")
    return root / "build/signoff" / config.stem


def read_reference_rows(path):
    try:
        stream = open(path, newline="")
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    with stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != REFERENCE_HEADER:
        fail(f"{path}: the header is not {','.join(REFERENCE_HEADER)}")
    errors = {kind: [] for kind in KINDS}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(REFERENCE_HEADER):
            fail(f"{path}:{number}: {len(row)} fields, not {len(REFERENCE_HEADER)}")
        entry = dict(zip(REFERENCE_HEADER, row))
        if entry["table"] not in errors:
            fail(f"{path}:{number}: table {entry['table']} is not one of {', '.join(KINDS)}")
        try:
            own, kit = float(entry["own_ps"]), float(entry["kit_ps"])
        except ValueError:
            fail(f"{path}:{number}: own_ps or kit_ps is not a number")
        if not (math.isfinite(own) and math.isfinite(kit)):
            fail(f"{path}:{number}: own_ps or kit_ps is not finite")
        errors[entry["table"]].append(100 * (own - kit) / max(abs(kit), KIT_FLOOR_PS))
    for kind, values in errors.items():
        if not values:
            fail(f"{path}: no {kind} entry")
    return errors


def read_reference(folder):
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except ValueError as error:
        fail(f"{path}: {error}")
    check = report.get("checks", {}).get("reference")
    if not isinstance(check, dict):
        fail(f"{path}: signoff ran no reference check")
    items = {item.get("name"): item for item in check.get("items", [])}
    figures = report.get("figures", {})
    result = {}
    for corner in CORNERS:
        item = items.get(f"{corner}/extracted")
        if item is None:
            fail(f"{path}: the reference check has no item {corner}/extracted")
        figure = figures.get(f"kit_median_error_{corner}_extracted_pct")
        if not isinstance(figure, (int, float)) or isinstance(figure, bool):
            fail(f"{path}: no figure kit_median_error_{corner}_extracted_pct")
        errors = read_reference_rows(folder / "models" / f"reference.{corner}.csv")
        every = [abs(value) for values in errors.values() for value in values]
        ours = statistics.median(every)
        if abs(ours - figure) > MEDIAN_AGREEMENT:
            fail(f"{folder}: reference.{corner}.csv gives a median of {ours:.4f} %, signoff's figure is {figure:.4f} %")
        result[corner] = {
            "median": figure,
            "entries": len(every),
            "status": item.get("status"),
            "signed": {kind: statistics.median(values) for kind, values in errors.items()},
        }
    for corner in CORNERS:
        result[corner]["relative"] = {kind: relative(result[corner]["signed"][kind], result["tt"]["signed"][kind]) for kind in KINDS}
    return result


# a corner's signed median against the same model set's tt, both as our value over the kit's
def relative(signed, signed_tt):
    return 100 * ((1 + signed / 100) / (1 + signed_tt / 100) - 1)


# FIGURES

def reference_tables(reference):
    lines = [
        "| models | corner | median | entries | signoff | " + " | ".join(KINDS) + " |",
        "|---|---|---|---|---|" + "---|" * len(KINDS),
    ]
    for name, corners in reference.items():
        for corner in CORNERS:
            figures = corners[corner]
            signed = " | ".join(f"{figures['signed'][kind]:+.1f} %" for kind in KINDS)
            lines.append(f"| {name} | {corner} | {figures['median']:.2f} % | {figures['entries']} | {figures['status']} | {signed} |")
    lines += ["", "| models | corner | " + " | ".join(KINDS) + " |", "|---|---|" + "---|" * len(KINDS)]
    for name, corners in reference.items():
        for corner in CORNERS[1:]:
            shifted = " | ".join(f"{corners[corner]['relative'][kind]:+.1f} %" for kind in KINDS)
            lines.append(f"| {name} | {corner} | {shifted} |")
    return lines


def idsat_table(idsat, corners):
    lines = [
        "| models | corner | VDD | temp | nfet Idsat | pfet Idsat | nfet / tt | pfet / tt | cell / fingers, n and p | ngspice run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in MODEL_SETS:
        tt = idsat[name]["tt"]
        for corner in CORNERS:
            figures = idsat[name][corner]
            lines.append(
                f"| {name} | {corner} | {corners[corner]['vdd']:.2f} V | {corners[corner]['temp']:g} C "
                f"| {figures['nfet'] * 1e6:.1f} uA | {figures['pfet'] * 1e6:.1f} uA "
                f"| {figures['nfet'] / tt['nfet']:.3f} | {figures['pfet'] / tt['pfet']:.3f} "
                f"| {figures['nfet_check']:.4f}, {figures['pfet_check']:.4f} | {figures['seconds']:.1f} s |"
            )
    return lines


def commit():
    head = subprocess.run(["git", "-C", str(PROJECT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        fail(f"git rev-parse in {PROJECT}: {head.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(PROJECT), "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


# WHOLE STUDY

def run(out):
    out = Path(out).resolve()
    if out.exists():
        fail(f"{out} exists; name a new folder")
    for tool in ("ngspice", "signoff", "git"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")
    if not UDCAP.is_file():
        fail(f"{UDCAP} is missing; build it with `cargo build --release --locked`")
    started = time.monotonic()
    corners = conditions()
    kit = kit_config()
    sets = model_sets(kit)
    init = spiceinit(kit)
    power, pins = power_pins()
    netlist = netlist_path()
    ports, found = devices(netlist, CELL)
    for polarity in ("nfet", "pfet"):
        say(f"{CELL} {polarity}: {found[polarity]['fingers']} x {found[polarity]['model']} w={found[polarity]['w']} l={found[polarity]['l']}")
    out.mkdir(parents=True)
    version = commit()

    libraries = {name: {} for name in MODEL_SETS}
    lib_seconds = {name: {} for name in MODEL_SETS}
    for name in MODEL_SETS:
        root = out / name
        make_root(root, sets[name])
        for corner in CORNERS:
            say(f"udcap lib, {name} models, {corner}")
            libraries[name][corner], lib_seconds[name][corner] = characterise(root, corner)
            say(f"  {libraries[name][corner]} in {lib_seconds[name][corner]:.1f} s")

    reference = {}
    for name in MODEL_SETS:
        root = out / name
        say(f"signoff reference, {name} models")
        reference[name] = read_reference(run_signoff(root, signoff_config(root, libraries[name], corners)))

    idsat = {name: {} for name in MODEL_SETS}
    template = (PROJECT / "decks/idsat.sp").read_text()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {}
        for name in MODEL_SETS:
            for corner in CORNERS:
                deck = idsat_deck(template, name, sets[name], corners[corner]["models"], corners[corner], netlist, ports, found, power, pins)
                runs[(name, corner)] = pool.submit(run_ngspice, out / "idsat" / f"{name}-{corner}", deck, init)
        for (name, corner), future in runs.items():
            text, seconds = future.result()
            idsat[name][corner] = read_idsat(text, found, out / "idsat" / f"{name}-{corner}" / "idsat.log") | {"seconds": seconds}

    lines = [f"Study of commit {version}, {time.monotonic() - started:.0f} s.", ""]
    lines.append("udcap lib --kit sky130A --corner C --cell sky130_fd_sc_hd__inv_2 --jobs 2, seconds:")
    lines.append("")
    lines += ["| models | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in MODEL_SETS:
        lines.append(f"| {name} | " + " | ".join(f"{lib_seconds[name][corner]:.0f}" for corner in CORNERS) + " |")
    lines += ["", "signoff run corners.toml --only reference, signed medians of (own - kit) / kit:", ""]
    lines += reference_tables(reference)
    lines += ["", f"Idsat from op at |Vgs| = |Vds| = VDD, one finger:", ""]
    lines += idsat_table(idsat, corners)
    text = "\n".join(lines) + "\n"
    (out / "figures.md").write_text(text)
    (out / "figures.json").write_text(json.dumps({"commit": version, "reference": reference, "idsat": idsat, "lib_seconds": lib_seconds}, indent=1, default=str) + "\n")
    print(text, end="")


def main():
    parser = argparse.ArgumentParser(prog="study.py", description="sky130A ss and ff study of inv_2 with the combined and the original models")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the whole study into a new folder").add_argument("out")
    reference = commands.add_parser("reference", help="medians from one signoff output folder (report.json, models/)")
    reference.add_argument("folder")
    idsat = commands.add_parser("idsat-log", help="Idsat and the whole-cell check from one ngspice log")
    idsat.add_argument("netlist")
    idsat.add_argument("log")
    render_command = commands.add_parser("render", help="decks/idsat.sp for one model file, section and corner")
    render_command.add_argument("netlist")
    render_command.add_argument("models")
    render_command.add_argument("corner", choices=CORNERS)
    render_command.add_argument("--template", default=str(PROJECT / "decks/idsat.sp"))
    arguments = parser.parse_args()
    try:
        if arguments.command == "run":
            run(arguments.out)
        elif arguments.command == "reference":
            print("\n".join(reference_tables({"signoff": read_reference(arguments.folder)})))
        elif arguments.command == "idsat-log":
            _, found = devices(arguments.netlist, CELL)
            figures = read_idsat(Path(arguments.log).read_text(), found, arguments.log)
            print(" ".join(f"{key}={value:.6g}" for key, value in figures.items()))
        else:
            corners = conditions()
            power, pins = power_pins()
            ports, found = devices(arguments.netlist, CELL)
            template = Path(arguments.template).read_text()
            print(idsat_deck(template, Path(arguments.models).parent.name, Path(arguments.models), corners[arguments.corner]["models"], corners[arguments.corner], arguments.netlist, ports, found, power, pins), end="")
    except StudyError as error:
        print(f"sky130 corners: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"sky130 corners: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
