"""doc/datasheet.md and its plots, from the last whole sign-off runs of signoff/ishcan.toml and of the
drawn blocks' configurations (canceller, lnta, mixer) as they lie under build/signoff/."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from curves import GarbledTable, read_table  # noqa: E402

# each drawn block: its name in the text, what its own row measures, and its drawing in words beside
# its picture
DRAWN = {
    "canceller": ("canceller", "its full-scale Norton current into a held rfp at 1.1 GHz",
                  "The canceller: the decode and group drivers sit at the left, the C array below and the R "
                  "array above, each with a ring of dummy units, and the rfp trunk runs down the middle."),
    "lnta": ("LNTA", "its transconductance at 1.2 GHz from the antenna through the balun's secondaries "
             "into the mixer stand-in, with the bias cell's LNTA branch and a fixed canceller stand-in",
             "The LNTA: the NMOS pair in one row below and the PMOS pair in one row above, each "
             "interdigitated ABBA with a dummy unit at each end inside its own guard ring; the joined drains "
             "on two straps between the rows, the source straps and gate lines on each row's far side, out "
             "to the cross-coupling MIMs mirrored beside it; the CMFB amplifier and the resistor banks at "
             "the top."),
    "mixer": ("mixer", "its conversion transimpedance at 10 MHz, its LO lines driven by copies of the LO "
              "generator's final drivers from ideal 25% pulses, from an LNTA stand-in at 1.21 GHz into TIA "
              "stand-ins",
              "The mixer: the eight switches in the middle as two common-centroid quads, I above Q, their LO "
              "lines leaving at the top (lo0, lo2) and the bottom (lo1, lo3); the two coupling MIMs beside "
              "them and the eight halves of the baseband MIMs above and below, inside a substrate tap ring."),
}
CONFIGURATIONS = ("signoff/ishcan.toml",) + tuple(f"signoff/{name}.toml" for name in DRAWN)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CANCEL_SWEEP = ("case", "fraction_fs", "phase_deg", "frequency_hz", "cancellation_db")
CANCEL_CODES = ("case", "fraction_fs", "phase_deg", "r", "c", "cancellation_db", "width15_mhz", "width20_mhz",
                "readings")
NF_SWEEP = ("phase_deg", "r", "c", "frequency_hz", "nf_db", "s11_db", "gain_ms")
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
MODEL_BENCHES = {"model": "model", "logic": "model", "flow": "logic, through the flow"}
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "slow_cold": "tab:purple", "fast": "tab:green"}


class RunError(RuntimeError):
    """No whole run to write from, or one of its files is missing or garbled."""


# configuration

def configuration(path):
    """The rows, corners, benches and cells of a configuration with its included limits."""
    path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
        included = tomllib.loads((ROOT / data["include"]).read_text()) if "include" in data else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path.relative_to(ROOT)} can't be read: {error}") from None
    return {
        "name": path.stem,
        "rows": included.get("spec", []) + data.get("spec", []),
        "corners": [corner["name"] for corner in included.get("corner", []) + data.get("corner", [])],
        "benches": {bench["name"]: bench for bench in data.get("bench", [])},
        "cells": {cell["name"]: cell for cell in data.get("cell", [])},
        "library": data.get("library", {}),
    }


def source(config, row):
    """What a row's figure was simulated on."""
    name = row["figure"].split(".")[0]
    bench = config["benches"].get(name)
    if bench is None:
        return "not built"
    if name in MODEL_BENCHES:
        return MODEL_BENCHES[name]
    if config["library"].get("layout"):
        return "extracted"
    drawn = {name for name, cell in config["cells"].items() if cell.get("layout")}
    if "deck" in bench:
        cells = deck_cells(ROOT / bench["deck"], config["library"].get("cells", []))
        if not cells:
            return "bench circuit"
    else:
        cells = bench.get("cell", [])
        cells = {cells} if isinstance(cells, str) else set(cells)
    held = drawn & cells
    if held:
        return f"transistors, {', '.join(sorted(held))} extracted"
    return "schematic"


def deck_cells(path, cells):
    """The library's cells that a deck instantiates; every one where it includes the top."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path} can't be read: {error}") from None
    used = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == ".include" and words[-1].endswith("ishcan.spice"):
            used |= {cell.lower() for cell in cells}
        elif words and words[0][0] in "xX":
            used.add(words[-1].lower())
    return used & {cell.lower() for cell in cells}


# the run's files

def read_values(path):
    """Rows of spec/values.csv: (row, where, value, unit, netlist), the value a finite number."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise RunError(f"{path}: header {lines[0] if lines else 'missing'}, expected {VALUE_COLUMNS}")
    if len(lines) < 2:
        raise RunError(f"{path}: no values")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUE_COLUMNS):
            raise RunError(f"{path}, line {number}: {line} is not {len(VALUE_COLUMNS)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise RunError(f"{path}, line {number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value) or not line[0] or not line[1]:
            raise RunError(f"{path}, line {number}: {line} is not a named finite value")
        values.append({"row": line[0], "where": line[1], "value": value, "unit": line[3], "netlist": line[4]})
    return values


def read_status_table(path):
    """Rows of spec/table.md as dicts under its header."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RunError(f"{path}: {line!r} is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0]) != TABLE_COLUMNS or set(lines[1]) - set("|-: "):
        raise RunError(f"{path}: not a table under the header {' | '.join(TABLE_COLUMNS)}")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_COLUMNS) or not row[0] or not row[-1]:
            raise RunError(f"{path}: {line!r} does not have {len(TABLE_COLUMNS)} fields with a row and a status")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def read_report(path):
    if not path.is_file():
        raise RunError(f"no whole sign-off run: {path} is missing (make check writes it; signoff sim leaves none)")
    try:
        report = json.loads(path.read_text())
        verdict, not_run, checks = report["verdict"], report["not_run"], report["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: garbled ({error})") from None
    if verdict not in WHOLE_VERDICTS or not_run:
        raise RunError(f"{path}: verdict {verdict}{', not run: ' + ', '.join(not_run) if not_run else ''}; "
                       f"the datasheet needs a whole signoff run")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise RunError(f"{path}: no spec check in the report")
    return report


def load_run(build, config):
    """A whole run of one configuration: its report, status table and values, matched to its rows."""
    folder = build / config["name"]
    report = read_report(folder / "report.json")
    table = read_status_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    titles = {row.get("about", row["name"]): row["name"] for row in config["rows"]}
    listed = [entry["Row"] for entry in table]
    if len(titles) != len(config["rows"]) or sorted(listed) != sorted(titles):
        raise RunError(f"{folder / 'spec' / 'table.md'}: its rows are not those of signoff/{config['name']}.toml")
    names = {row["name"] for row in config["rows"]}
    strangers = sorted({value["row"] for value in values} - names)
    if strangers:
        raise RunError(f"{folder / 'spec' / 'values.csv'}: rows {', '.join(strangers)} are not in the configuration")
    opened = {}
    for item in report["checks"]["spec"].get("items", []):
        if "[open: " in item.get("text", ""):
            opened[item["name"]] = item["text"].split("[open: ", 1)[1].rstrip("]")
    return {"folder": folder, "report": report, "table": {titles[entry["Row"]]: entry for entry in table},
            "values": values, "opened": opened}


def run_name(config, run):
    """The configuration, signoff's version and verdict, when the report was written, and how the inputs
    that signoff hashed compare with the files of the checked-out commit (signoff records no commit)."""
    report = run["report"]
    written = datetime.datetime.fromtimestamp((run["folder"] / "report.json").stat().st_mtime, datetime.timezone.utc)
    inputs = report.get("inputs", {})
    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        match = "no git commit to compare its hashed inputs with"
    elif not inputs:
        match = "no hashed inputs to compare with a commit"
    else:
        digests = {path: blob_digest(commit, path) for path in sorted(inputs)}
        built = [path for path, digest in digests.items() if digest is None]
        differing = [path for path, digest in digests.items() if digest is not None and digest != inputs[path]]
        tracked = len(inputs) - len(built)
        match = (f"of its {tracked} hashed source files, {len(differing)} differ from commit {commit}"
                 + (f" ({', '.join(differing)})" if differing else "")
                 + (f"; built inputs not in git: {', '.join(built)}" if built else ""))
    return (f"`signoff run signoff/{config['name']}.toml`, signoff {report.get('version', '?')}, "
            f"SIGNOFF {report['verdict']}, report.json written {written:%Y-%m-%d %H:%M} UTC (signoff records no "
            f"date or commit); {match}")


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout.decode().strip()


def blob_digest(commit, path):
    """sha256 of a file as committed, or None where the commit does not hold it."""
    try:
        done = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return hashlib.sha256(done.stdout).hexdigest()


# figures of a row

def margin(row, value):
    """How far a value lies inside the row's limits, in the row's unit (negative outside)."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    if not inside:
        raise RunError(f"row {row['name']} has no limit")
    return min(inside)


def worst(row, values):
    """The value with the least margin; the first of equals wins."""
    if not values:
        raise ValueError(f"row {row['name']}: no values to pick the worst of")
    return min(values, key=lambda value: margin(row, value["value"]))


def by_corner(row, values, corners):
    """{corner: worst value there}, where a where reads 'corner', 'corner sample N' or 'corner temp=... vdd=...'."""
    mine = [value for value in values if value["row"] == row["name"]]
    result = {}
    for corner in corners:
        here = [value for value in mine if value["where"].split()[0] == corner]
        if here:
            result[corner] = worst(row, here)
    unknown = {value["where"] for value in mine if value["where"].split()[0] not in corners}
    if unknown:
        raise RunError(f"row {row['name']}: values at {', '.join(sorted(unknown))}, which are no corner of the run")
    return result


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    return f"{'at least' if 'min' in row else 'at most'} {number(row.get('min', row.get('max')))}{unit}"


def where_text(entry, corner):
    rest = entry["where"][len(corner):].strip()
    return number(entry["value"]) + (f" ({rest.replace('temp=', '').replace(' vdd=', ' C, ')} V)"
                                     if rest.startswith("temp=") else f" ({rest})" if rest else "")


def spec_table(config, run):
    """The markdown table of every row at every corner, with its limit, margin, source and status."""
    corners = config["corners"]
    lines = ["| row | limit | " + " | ".join(corners) + " | least margin | source | status |",
             "|---" * (len(corners) + 5) + "|"]
    for row in config["rows"]:
        values = [value for value in run["values"] if value["row"] == row["name"]]
        at_corner = by_corner(row, run["values"], corners)
        cells = []
        for corner in corners:
            if corner in at_corner:
                cells.append(where_text(at_corner[corner], corner))
            elif corner in row.get("corners", corners):
                cells.append("none")
            else:
                cells.append("")
        least = f"{number(margin(row, worst(row, values)['value']))}" if values else ""
        status = run["table"][row["name"]]["Status"]
        if row["name"] in run["opened"]:
            status += f"; open: {run['opened'][row['name']]}"
        title = row.get("about", row["name"])
        lines.append(f"| {title} (`{row['name']}`) | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {least} | {source(config, row)} | {status} |")
    return "\n".join(lines)


def unmet(config, run):
    """Lines for the rows that are not met (missed, not measured or open), with the reason of an open one."""
    lines = []
    for row in config["rows"]:
        status = run["table"][row["name"]]["Status"]
        if not status.startswith("met") or row["name"] in run["opened"]:
            reason = f", open: {run['opened'][row['name']]}" if row["name"] in run["opened"] else ""
            lines.append(f"- `{row['name']}` ({config['name']}): {status}{reason}")
    return lines


def check_table(report):
    lines = ["| check | status | note |", "|---|---|---|"]
    for name, check in report["checks"].items():
        note = "; ".join(check.get("notes", [])[:1])
        lines.append(f"| {name} | {check.get('status', '?')} | {note} |")
    return "\n".join(lines)


# the benches' curves

def run_folder(run, bench, corner):
    folder = run["folder"] / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: missing, the whole run has no {bench} run at {corner}")
    return folder


def curves(run, corners):
    """Each corner's cancellation sweeps, codes and NF sweeps from its nominal runs (no mismatch)."""
    found = {}
    try:
        for corner in corners:
            cancel, nf = run_folder(run, "cancel", corner), run_folder(run, "nf", corner)
            found[corner] = {"sweeps": read_table(cancel / "cancel_sweeps.csv", CANCEL_SWEEP),
                             "codes": read_table(cancel / "cancel_codes.csv", CANCEL_CODES),
                             "nf": read_table(nf / "nf_sweeps.csv", NF_SWEEP)}
    except GarbledTable as error:
        raise RunError(str(error)) from None
    for corner, tables in found.items():
        if len(tables["codes"]["case"]) != 8 or len(set(tables["sweeps"]["case"])) != 8:
            raise RunError(f"the cancel run at {corner} does not hold eight leakage cases")
    return found


PRINTED = {"cancel": ("fs_r_ma", "fs_c_ma", "rc_quadrature_deg", "leak_10dbm_fs", "readings_max"),
           "nf": ("nf_code0_db", "s11_code0_db")}


def printed_figures(path, names):
    """{name: value} of the 'name = number' lines that a bench printed, each name exactly once."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            if name in found:
                raise RunError(f"{path}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise RunError(f"{path}: {line!r} is not a number") from None
            if not math.isfinite(found[name]):
                raise RunError(f"{path}: {line!r} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: {', '.join(missing)} not printed")
    return found


def bench_figures(run, corners):
    """Each corner's figures that the cancel and nf benches print beside their rows (nominal runs)."""
    return {corner: {name: value for bench, names in PRINTED.items()
                     for name, value in printed_figures(run_folder(run, bench, corner) / "command.log", names).items()}
            for corner in corners}


def gain_row(config):
    return next(row for row in config["rows"] if row["figure"] == "rx.conv_gain_db")


def conversion_gain(config, run):
    return {corner: entry["value"]
            for corner, entry in by_corner(gain_row(config), run["values"], config["corners"]).items()}


# plots

def plots(found, gains, gain_limit, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from PIL import Image

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    corners = list(found)
    written = []

    def save(figure, name):
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=90)
        plt.close(figure)
        # a 64-colour palette keeps each plot to a few tens of kB
        Image.open(buffer).convert("RGB").quantize(colors=64).save(folder / name, optimize=True)
        written.append(name)

    # cancellation against frequency
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, corners):
        sweeps = found[corner]["sweeps"]
        for case in sorted(set(sweeps["case"])):
            pick = sweeps["case"] == case
            label = f"{sweeps['fraction_fs'][pick][0]:.1f} FS, {sweeps['phase_deg'][pick][0]:.0f} deg"
            axis.plot(sweeps["frequency_hz"][pick] / 1e9, sweeps["cancellation_db"][pick], lw=0.9,
                      ls="-" if sweeps["fraction_fs"][pick][0] > 0.75 else "--", label=label)
        for floor in (15, 20):
            axis.axhline(floor, color="k", lw=0.6, ls=":")
        axis.set_title(corner)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("cancellation (dB)")
    axes[0, 0].legend(fontsize=6, ncol=2)
    save(figure, "cancellation.png")

    # codes in the (R, C) plane
    figure, axes = plt.subplots(2, 2, figsize=(7, 6.4), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, corners):
        codes = found[corner]["codes"]
        for fraction, marker in ((0.5, "o"), (1.0, "s")):
            pick = codes["fraction_fs"] == fraction
            axis.scatter(codes["r"][pick], codes["c"][pick], marker=marker, s=22, color=COLOURS.get(corner, "k"),
                         facecolors="none" if fraction < 0.75 else None, label=f"{fraction:.1f} FS")
            for r, c, phase in zip(codes["r"][pick], codes["c"][pick], codes["phase_deg"][pick]):
                axis.annotate(f"{phase:.0f}", (r, c), fontsize=6, xytext=(3, 3), textcoords="offset points")
        axis.axhline(0, color="k", lw=0.5)
        axis.axvline(0, color="k", lw=0.5)
        axis.set_xlim(-35, 35)
        axis.set_ylim(-35, 35)
        axis.set_aspect("equal")
        axis.set_title(corner)
    for axis in axes[1]:
        axis.set_xlabel("R code")
    for axis in axes[:, 0]:
        axis.set_ylabel("C code")
    axes[0, 0].legend(fontsize=6, loc="lower left")
    save(figure, "trim_codes.png")

    # NF and S11 against frequency, worst of the four trimmed codes
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for corner in corners:
        nf = found[corner]["nf"]
        hz = np.unique(nf["frequency_hz"])
        worst_nf = [nf["nf_db"][nf["frequency_hz"] == f].max() for f in hz]
        worst_s11 = [nf["s11_db"][nf["frequency_hz"] == f].max() for f in hz]
        top.plot(hz / 1e9, worst_nf, color=COLOURS.get(corner), label=corner)
        bottom.plot(hz / 1e9, worst_s11, color=COLOURS.get(corner), label=corner)
    top.plot([1.2], [5.5], "kv", ms=6, label="limit at 1.2 GHz")
    bottom.plot([1.2], [-10], "k^", ms=6, label="stretch limit at 1.2 GHz")
    top.set_ylabel("NF (dB), .noise estimate")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7)
    bottom.legend(fontsize=7)
    save(figure, "nf_s11.png")

    # the front end's gain
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        nf = found[corner]["nf"]
        hz = np.unique(nf["frequency_hz"])
        least = [nf["gain_ms"][nf["frequency_hz"] == f].min() for f in hz]
        axis.plot(hz / 1e9, least, color=COLOURS.get(corner), label=f"{corner}, .ac")
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("antenna to LNTA output current (mS), .ac")
    lines, labels = axis.get_legend_handles_labels()
    if gains:
        right = axis.twinx()
        for corner in corners:
            if corner in gains:
                right.plot([1.21], [gains[corner]], "D", color=COLOURS.get(corner), ms=5,
                           label=f"{corner}, transient: {gains[corner]:.1f} dB")
        right.axhline(gain_limit, color="k", lw=0.6, ls=":", label=f"conversion gain limit, {gain_limit:g} dB")
        right.set_ylabel("conversion gain to baseband (dB), transient")
        right.grid(False)
        more, more_labels = right.get_legend_handles_labels()
        lines, labels = lines + more, labels + more_labels
    axis.legend(lines, labels, fontsize=6, loc="best")
    save(figure, "gain.png")
    return written


# the document

DESCRIPTION = """\
ishcan is a receiver macro for an FDD transceiver on IHP SG13G2, a 1 to 2 GHz current-mode front end
with a passive canceller of the transmitter's leakage. A lumped balun feeds a complementary
cross-coupled common-gate LNTA, whose output current is down-converted by a four-phase 25% passive
mixer into two baseband TIAs. The canceller injects a scaled, phase-chosen copy of the TX signal into
the LNTA's input from a +6 dBm differential replica, through a 5-bit plus sign rppd R-DAC and a 5-bit
plus sign cap_cmim C-DAC of 31 unit cells each. Every unit branch is steered to the LNTA's input or
to ground, so the replica sees the same load at every code. The twelve code bits are found once per
handset at final test by the trim procedure that ships with the macro. The supply is 1.14 to 1.26 V
and the temperature range -40 to 85 C."""

DIAGRAM = """\
  TX replica txp/txm (+6 dBm, 2 x 50 ohm)
        |
  +-----v--------------------------+   r_s r_b4..0 c_s c_b4..0
  | canceller: R-DAC + C-DAC,      |<------------------------- code pins
  | 31 + 31 steered units          |
  +-------------+------------------+
                | i_canc
  rfin --||-----+---- rfp
         cs 3.5 pF     |
             balun (k 0.7, Q 10): N secondary (CT gnd), P secondary (CT vdd)
                       |
             lnta (CG, cross-coupled, class AB, CMFB)
                       |
  ckp/ckm (2 x LO) -> lo_gen -> lo0..lo3 -> mixer (4 x 25%) -> tia_i -> bbi_p/m
                                                            -> tia_q -> bbq_p/m
  iref (20 uA) -> bias -> vbn, vbp, TIA currents, vcm"""

PINS = """\
| pin | direction | function |
|---|---|---|
| vdd, gnd | supply | 1.14 to 1.26 V |
| rfin | input | antenna, 50 ohm, 1 to 2 GHz |
| txp, txm | input | TX replica, +6 dBm available, differential behind 2 x 50 ohm |
| ckp, ckm | input | complementary rail-to-rail clock at twice the LO (up to 4 GHz) |
| iref | input | 20 uA into the pin |
| r_s, r_b4..r_b0 | input | R-DAC sign and magnitude (CMOS levels, static) |
| c_s, c_b4..c_b0 | input | C-DAC sign and magnitude (CMOS levels, static) |
| bbi_p, bbi_m, bbq_p, bbq_m | output | I and Q baseband, common mode 0.35 V; TIA feedback pole 20 MHz (r_f 1.2 kohm, c_f 6.6 pF), the TIA alone 3 dB down at 17 to 27 MHz over the corners (tia_block on 470785a: 21.2 typical, 16.9 slow, 17.4 slow_cold, 27.2 fast) |

A code R = +k steers the TX+ branches of k R units to the LNTA's input (r_s = 0), and R = -k the TX-
branches (r_s = 1). The C code works the same way."""


def codes_table(found):
    corners = list(found)
    lines = ["| leakage | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    first = found[corners[0]]["codes"]
    for index in range(len(first["case"])):
        cells = []
        for corner in corners:
            codes = found[corner]["codes"]
            cells.append(f"R {codes['r'][index]:+.0f}, C {codes['c'][index]:+.0f}: "
                         f"{codes['cancellation_db'][index]:.1f} dB, {codes['width15_mhz'][index]:.1f} MHz")
        lines.append(f"| {first['fraction_fs'][index]:.1f} FS at {first['phase_deg'][index]:.0f} deg | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


FIGURE_TITLES = {
    "fs_r_ma": ("full-scale Norton current of the R-DAC, code (+31, 0)", "mA", "{:.2f}"),
    "fs_c_ma": ("full-scale Norton current of the C-DAC, code (0, +31)", "mA", "{:.2f}"),
    "rc_quadrature_deg": ("angle from the R-DAC's current to the C-DAC's", "deg", "{:.1f}"),
    "leak_10dbm_fs": ("-10 dBm of leakage as a share of full scale", "", "{:.2f}"),
    "readings_max": ("readings of the longest search", "", "{:.0f}"),
    "nf_code0_db": ("NF at 1.2 GHz with codes zero (.noise estimate)", "dB", "{:.2f}"),
    "s11_code0_db": ("S11 at 1.2 GHz with codes zero", "dB", "{:.1f}"),
}


def figures_table(figures):
    corners = list(figures)
    lines = ["| figure | unit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for name, (title, unit, style) in FIGURE_TITLES.items():
        lines.append(f"| {title} | {unit} | " + " | ".join(style.format(figures[corner][name]) for corner in corners)
                     + " |")
    return "\n".join(lines)


def nf_codes_table(found):
    corners = list(found)
    first = found[corners[0]]["nf"]
    phases = sorted(set(first["phase_deg"]))
    lines = ["| -10 dBm of leakage | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for phase in phases:
        cells = []
        for corner in corners:
            nf = found[corner]["nf"]
            pick = nf["phase_deg"] == phase
            if not pick.any():
                raise RunError(f"the nf run at {corner} has no code for {phase:.0f} deg")
            cells.append(f"R {nf['r'][pick][0]:+.0f}, C {nf['c'][pick][0]:+.0f}")
        lines.append(f"| at {phase:.0f} deg | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def layout_pictures():
    """Each drawn block's drawing in words, then its picture."""
    return "\n\n".join(f"{words}\n\n![The drawn {block}]({name}_layout.png)"
                         for name, (block, _, words) in DRAWN.items())


def drawn_sections(configs, runs):
    """One section a drawn block: its rows at every corner and its checks."""
    parts = []
    for config, run in zip(configs, runs):
        block, row, _ = DRAWN[config["name"]]
        parts.append(f"""### The {block} alone

The drawn {block} is signed off on its own (`signoff/{config['name']}.toml`): the kit's DRC deck,
LVS, C-only extraction, and {row}, on the extracted netlist at every corner.

{spec_table(config, run)}

{check_table(run['report'])}""")
    return "\n\n".join(parts)


def document(configs, runs, names, found, gains, figures):
    main = configs[0]
    readings = max(int(max(found[corner]["codes"]["readings"])) for corner in found)
    open_text = "\n".join(line for config, run in zip(configs, runs) for line in unmet(config, run)) \
        or "Every row is met."
    lacking = [corner for corner in main["corners"] if corner not in gains]
    absent = f"; the run has no conversion gain at {', '.join(lacking)}" if lacking else ""
    drawn = sorted(name for name, cell in main["cells"].items() if cell.get("layout"))
    runs_text = "\n".join(f"- {name}" for name in names)
    return f"""# ishcan datasheet

This datasheet is generated by `doc/datasheet.py` (`make datasheet`) from the last whole sign-off run;
edit the generator, not this file. The runs are:

{runs_text}

{DESCRIPTION}

## Block diagram

```
{DIAGRAM}
```

## Pins

{PINS}

## Specification

Every row of the specification and of the project, at each corner of the run: {', '.join(
        f'{corner}' for corner in main['corners'])}. A cell holds the worst value at that corner, over
the mismatch samples or the named supply and temperature where a row has them; "none" means that the
row has no value there. The least margin is in the row's unit, negative where the limit is missed.
The source says what was simulated. Rows on "transistors, ... extracted" simulate the blocks named
there from their drawn and extracted layouts ({', '.join(drawn)} are drawn) and the other blocks as
schematics, the LO generator and the TIAs with estimated wire loads; signoff marks such rows "met on
the schematic" for that reason. A stretch row gates nothing.

{spec_table(main, runs[0])}

### Rows not met

{open_text}

{drawn_sections(configs[1:], runs[1:])}

## Cancellation

The canceller's full scale is the smaller of its two DACs' Norton currents into the LNTA's input held
at 0 V, from the +6 dBm replica at 1.1 GHz. Its figures in the front end, from the nominal runs of
each corner (no mismatch, the canceller and the LNTA extracted):

{figures_table(figures)}

Cancellation is the ratio of the LNTA's output current at 1.1 GHz with the replica off to that with
the trimmed code. It is taken for eight leakage cases, at half and full scale and at 45, 135, 225 and
315 deg. The curves below are the nominal runs of each corner, with the 15 and 20 dB floors of the
width rows.

![Cancellation against frequency for the eight leakage cases at each corner](cancellation.png)

## Trim codes

The codes that the search found on the transistors, with the cancellation and the 15 dB width that
each gives (nominal runs).

{codes_table(found)}

![The codes found in the (R, C) plane for the eight leakage cases at each corner; open marks half
scale, filled full scale, labels the leakage phase in degrees](trim_codes.png)

## Trim at final test

The codes are found once per handset at final test, with the transmitter running at its operating
level and the replica driving the canceller. The tester tunes the receiver's LO near the TX tone, so
that the residual leakage falls into the baseband, and reads its level at the baseband outputs. The
procedure in `trim/` then searches the codes on these readings:

1. The TX level is backed off by 26 dB where the tester can lower it, so that the large residuals
   of the first readings do not clip the baseband.
2. A quadrant search reads the four sign pairs at mid-scale (R and C of magnitude 16) and keeps the
   lowest.
3. Binary searches of |R| and of |C| alternate inside that quadrant until neither moves.
4. At full TX level, the result and its eight neighbours are read again and reported; the search does
   not move to a neighbour.

Every reading must be one finite positive number; a garbled or clipped reading stops the search. The
longest search of this run took {readings} readings, the nine at full level included; the search
itself is held to 60. The codes are then written to the code pins. `make trim CORNER=slow` runs the same search on the transistors at one
corner and prints the R and C codes, their signs and the residual; there the LO tuned near the TX
tone is stood in for by one .ac reading of the LNTA's output current at 1.1 GHz.

## Noise and input match

NF is a .noise estimate of the LNTA's output current into a fixed load standing in for the mixer's
input impedance, referred to the antenna's 50 ohm at 290 K, with the canceller at the codes trimmed
for -10 dBm of leakage at 45, 135, 225 and 315 deg. ngspice has no periodic noise analysis, so the
mixer's noise folding is not in it. The extraction is capacitance only, so the resistance of the
LNTA's source feeds (0.51 to 0.65 ohm a feed at 85 C and the high sheet corner) is not in it either:
with those resistors in series, NF at slow read 5.19 dB against 5.02 dB (a scratch `signoff sim` of
nf on 64f0f6c; design notes, drawn LNTA). The curves take the worst of the four codes at each frequency.
The codes, found by the same search on the transistors, are:

{nf_codes_table(found)}

![NF and S11 against frequency at each corner, worst of the four trimmed codes](nf_s11.png)

## Gain

The curves are the .ac gain from the antenna's available voltage (half its EMF) to the LNTA's
differential output current, the lowest of the four trimmed codes at each frequency, TX off. The
marks are the conversion gain from the same available voltage to the differential I baseband at
10 MHz, for a 1.21 GHz tone with a 1.2 GHz LO, read from the whole receiver's transient at the
trimmed code that loads the input most (the row's figure). The transient is too long to sweep in
the sign-off run, so the marks stand at 1.21 GHz alone{absent}.

![The front end's .ac gain against input frequency, with the transient's conversion gain at 1.21
GHz](gain.png)

## Layout

Each drawn block is a short gdstk script on the kit's PCells (`layout/canceller.py`, `layout/lnta.py`,
`layout/mixer.py`); `make layout` draws them, writes the pictures below and runs each block's
sign-off. Their DRC, LVS and extraction results are in the blocks' check tables above.

{layout_pictures()}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="signoff's output folder")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="where the datasheet and plots go")
    arguments = parser.parse_args(argv)
    build, out = pathlib.Path(arguments.build), pathlib.Path(arguments.out)
    try:
        configs = [configuration(path) for path in CONFIGURATIONS]
        runs = [load_run(build, config) for config in configs]
        names = [run_name(config, run) for config, run in zip(configs, runs)]
        found = curves(runs[0], configs[0]["corners"])
        gains = conversion_gain(configs[0], runs[0])
        figures = bench_figures(runs[0], configs[0]["corners"])
        for name in DRAWN:
            if not (ROOT / "doc" / f"{name}_layout.png").is_file():
                raise RunError(f"doc/{name}_layout.png is missing: make layout draws it")
    except RunError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    written = plots(found, gains, gain_row(configs[0])['min'], out)
    text = document(configs, runs, names, found, gains, figures)
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'} and {', '.join(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
