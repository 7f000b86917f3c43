import hashlib
import importlib.util
import json
import pathlib
import subprocess

import numpy as np
import pytest

from curves import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

MAIN, CANCELLER, LNTA, MIXER = (datasheet.configuration(path) for path in datasheet.CONFIGURATIONS)
CORNERS = MAIN["corners"]
GAIN_ROW = {"name": "conversion_gain", "min": 20}
DROP_ROW = {"name": "gain_drop", "max": 1}
WINDOW_ROW = {"name": "port_resistance", "min": 49.9, "max": 50.1}


def status_table(config, statuses):
    lines = ["| " + " | ".join(datasheet.TABLE_COLUMNS) + " |", "|---" * len(datasheet.TABLE_COLUMNS) + "|"]
    for row in config["rows"]:
        lines.append(f"| {row.get('about', row['name'])} | limit | 1 | | typical | 1 | 1 | "
                     f"{statuses.get(row['name'], 'met on the schematic')} |")
    return "\n".join(lines) + "\n"


def write_run(build, config, values, statuses, items=(), verdict="OPEN", inputs=None):
    inputs = inputs or {}
    folder = build / config["name"]
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({
        "version": "1.6c", "name": config["name"], "verdict": verdict, "release": False, "not_run": [],
        "checks": {"spec": {"status": "open", "items": list(items), "notes": []}}, "inputs": inputs}))
    (folder / "spec" / "table.md").write_text(status_table(config, statuses))
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in values))
    return folder


def write_curves(folder, corner, offset):
    cancel, nf = folder / "spec" / "cancel" / corner, folder / "spec" / "nf" / corner
    cancel.mkdir(parents=True)
    nf.mkdir(parents=True)
    hz = np.linspace(1.05e9, 1.15e9, 21)
    cases = [(number, fraction, phase) for number, (fraction, phase) in
             enumerate(((f, p) for f in (0.5, 1.0) for p in (45, 135, 225, 315)), 1)]
    write_table(cancel / "cancel_sweeps.csv", datasheet.CANCEL_SWEEP,
                [(*case, f, 30 - abs(f - 1.1e9) / 1e6 - offset) for case in cases for f in hz])
    write_table(cancel / "cancel_codes.csv", datasheet.CANCEL_CODES,
                [(*case, 10 - number, number - 4, 29.5 - offset, 22.4, 10.4, 40 + number) for case in cases
                 for number in [case[0]]])
    (cancel / "command.log").write_text(
        f"net_delay_ns = 2.0000\nfs_r_ma = {4.127 + offset}\nfs_c_ma = 4.2319\nrc_quadrature_deg = 88.999\n"
        "leak_10dbm_fs = 0.7496\ncase 1: 0.5 FS\n  neighbour R +4 C -16: 31.2 dB\ncancel_db = 29.719\nreadings_max = 46\n")
    (nf / "command.log").write_text("nf_code0_db = 2.697\ns11_code0_db = -16.620\nnf_db = 4.295\n")
    write_table(nf / "nf_sweeps.csv", datasheet.NF_SWEEP,
                [(phase, 3, -5, f, 4 + offset + phase / 1e3, -12 + offset, 60 - offset)
                 for phase in (45, 135, 225, 315) for f in np.linspace(1e9, 2e9, 5)])


@pytest.fixture
def build(tmp_path):
    values = [("conversion_gain", corner, 27.5 - index) for index, corner in enumerate(CORNERS)]
    values += [("cancel_mismatch", f"{corner} sample {sample}", 26 + sample) for corner in CORNERS for sample in (1, 2)]
    values += [("lnta_cmfb_gain_hot_low", "fast temp=85 vdd=1.14", 42.3), ("s11", "fast", -9.2)]
    items = [{"name": "model_search", "status": "fail", "text": "there is no [[bench]] named model yet "
              "[open: the real-number model and its bench are not built yet]"}]
    committed = subprocess.run(["git", "show", "HEAD:cells/lnta.spice"], cwd=ROOT, capture_output=True, check=True)
    inputs = {"cells/lnta.spice": hashlib.sha256(committed.stdout).hexdigest(),
              "cells/tia.spice": "0" * 64, "build/layout/canceller.gds": "1" * 64}
    folder = write_run(tmp_path, MAIN, values, {"model_search": "not measured", "s11": "missed on the schematic (stretch)"},
                       items, inputs=inputs)
    for index, corner in enumerate(CORNERS):
        write_curves(folder, corner, index)
    write_run(tmp_path, CANCELLER, [("fs_r", corner, 4.1) for corner in CANCELLER["corners"]], {}, verdict="PASS")
    for block, row, value in ((LNTA, "lnta_gm", -20.0), (MIXER, "mixer_zt", 50.0)):
        write_run(tmp_path, block, [(row, corner, value) for corner in block["corners"]], {}, verdict="PASS")
    return tmp_path


def test_margin_of_each_kind_of_limit():
    assert datasheet.margin(GAIN_ROW, 27.5) == pytest.approx(7.5)
    assert datasheet.margin(DROP_ROW, 0.19) == pytest.approx(0.81)
    assert datasheet.margin(DROP_ROW, 1.5) == pytest.approx(-0.5)
    assert datasheet.margin(WINDOW_ROW, 50.08) == pytest.approx(0.02)
    assert datasheet.margin(WINDOW_ROW, 49.93) == pytest.approx(0.03)


@pytest.mark.parametrize("row, low, high, expected", [(GAIN_ROW, 26.9, 27.5, 26.9), (DROP_ROW, 0.04, 0.19, 0.19)])
def test_worst_in_both_orders(row, low, high, expected):
    for order in ((low, high), (high, low)):
        values = [{"value": value} for value in order]
        assert datasheet.worst(row, values)["value"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        datasheet.worst(GAIN_ROW, [])


def test_corner_takes_its_worst_sample():
    row = next(row for row in MAIN["rows"] if row["name"] == "cancel_mismatch")
    values = [{"row": "cancel_mismatch", "where": where, "value": value} for where, value in
              (("typical sample 1", 29.7), ("typical sample 2", 28.1), ("slow_cold sample 3", 26.8),
               ("slow_cold sample 1", 27.0))]
    found = datasheet.by_corner(row, values, CORNERS)
    assert found["typical"]["value"] == 28.1 and found["slow_cold"]["where"] == "slow_cold sample 3"
    assert set(found) == {"typical", "slow_cold"}


def test_value_at_no_corner_fails():
    values = [{"row": "conversion_gain", "where": "nokit", "value": 27.5}]
    with pytest.raises(datasheet.RunError):
        datasheet.by_corner(GAIN_ROW, values, CORNERS)


def test_sources_of_rows():
    rows = {row["name"]: row for row in MAIN["rows"]}
    assert datasheet.source(MAIN, rows["cancel_typical"]) == "transistors, canceller, lnta extracted"
    assert datasheet.source(MAIN, rows["conversion_gain"]) == "transistors, canceller, lnta, mixer extracted"
    assert datasheet.source(MAIN, rows["loop_stability"]) == "transistors, lnta extracted"
    assert datasheet.source(MAIN, rows["tia_startup"]) == "schematic"
    assert datasheet.source(MAIN, rows["model_search"]) == "model"
    assert datasheet.source(MAIN, rows["port_nf"]) == "bench circuit"
    for block in (CANCELLER, LNTA, MIXER):
        assert datasheet.source(block, block["rows"][0]) == "extracted"
    unbuilt = dict(MAIN, benches={name: bench for name, bench in MAIN["benches"].items() if name != "model"})
    assert datasheet.source(unbuilt, rows["model_search"]) == "not built"


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fs_r_ma = 4.1270\ncase 1: code R +4 C -15, cancellation 34.57 dB\nleak_10dbm_fs = 0.7496\n")
    assert datasheet.printed_figures(log, ("fs_r_ma", "leak_10dbm_fs")) == {"fs_r_ma": 4.127, "leak_10dbm_fs": 0.7496}


@pytest.mark.parametrize("text, words", [
    ("fs_r_ma = 4.1270\n", "not printed"),
    ("fs_r_ma = 4.1270\nfs_r_ma = 4.2\nfs_c_ma = 4.2\n", "twice"),
    ("fs_r_ma = 4.1270 mA\nfs_c_ma = 4.2\n", "not a number"),
    ("fs_r_ma = nan\nfs_c_ma = 4.2\n", "not finite"),
    (None, "missing"),
], ids=["one_missing", "twice", "with_unit", "nan", "no_log"])
def test_printed_figures_missing_or_garbled_fail(tmp_path, text, words):
    log = tmp_path / "command.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(datasheet.RunError, match=words):
        datasheet.printed_figures(log, ("fs_r_ma", "fs_c_ma"))


def test_datasheet_from_a_whole_run(build, tmp_path):
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(build), "--out", str(out)]) == 0
    text = (out / "datasheet.md").read_text()
    assert "generated by `doc/datasheet.py`" in text
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    assert "of its 2 hashed source files, 1 differ from commit" in text
    assert "(cells/tia.spice); built inputs not in git: build/layout/canceller.gds" in text
    line = next(line for line in text.splitlines() if "(`conversion_gain`)" in line)
    assert "| 27.5 | 26.5 | 25.5 | 24.5 | 4.5 |" in line
    line = next(line for line in text.splitlines() if "(`cancel_mismatch`)" in line)
    assert "| 27 (sample 1) |" in line and "| 5 |" in line
    assert "42.3 (85 C, 1.14 V)" in text
    assert "`model_search` (ishcan): not measured, open: the real-number model" in text
    assert "`s11` (ishcan): missed on the schematic (stretch)" in text
    line = next(line for line in text.splitlines() if line.startswith("| full-scale Norton current of the R-DAC"))
    assert line.endswith("| 4.13 | 5.13 | 6.13 | 7.13 |")
    for name in ("cancellation.png", "trim_codes.png", "nf_s11.png", "gain.png"):
        assert 3e3 < (out / name).stat().st_size < 60e3


def fails(build, tmp_path, capsys, words):
    assert datasheet.main(["--build", str(build), "--out", str(tmp_path / "doc")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_no_whole_run_fails(tmp_path, capsys):
    fails(tmp_path / "build", tmp_path, capsys, "no whole sign-off run")


def test_partial_run_fails(build, tmp_path, capsys):
    report = build / "ishcan" / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PARTIAL"'))
    fails(build, tmp_path, capsys, "needs a whole signoff run")


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "spec" / "values.csv").write_text(""), "expected"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"), "no values"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,typical,nan,mW,schematic\n"), "finite"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,typical,20.5 mW,mW,schematic\n"), "not a number"),
    (lambda folder: (folder / "spec" / "table.md").unlink(), "missing"),
    (lambda folder: (folder / "spec" / "table.md").write_text(
        "\n".join((folder / "spec" / "table.md").read_text().splitlines()[:-1])), "not those of"),
    (lambda folder: (folder / "report.json").write_text("{"), "garbled"),
    (lambda folder: (folder / "spec" / "nf" / "slow" / "nf_sweeps.csv").unlink(), "no such file"),
    (lambda folder: (folder / "spec" / "cancel" / "fast" / "cancel_codes.csv").write_text("case\n1\n"), "header"),
    (lambda folder: (folder / "spec" / "nf" / "slow_cold" / "command.log").write_text("nf_code0_db = 2.697\n"),
     "not printed"),
], ids=["values_empty", "values_header_only", "value_nan", "value_with_unit", "table_missing", "table_short",
        "report_garbled", "nf_curve_missing", "codes_garbled", "figure_not_printed"])
def test_missing_or_garbled_input_fails(build, tmp_path, capsys, damage, words):
    damage(build / "ishcan")
    fails(build, tmp_path, capsys, words)


def test_table_rows_in_another_order_are_matched_by_title(build, tmp_path):
    table = build / "ishcan" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    assert datasheet.main(["--build", str(build), "--out", str(tmp_path / "doc")]) == 0
    line = next(line for line in (tmp_path / "doc" / "datasheet.md").read_text().splitlines() if "(`s11`)" in line)
    assert line.endswith("| missed on the schematic (stretch) |")


def test_table_with_a_row_twice_fails(build, tmp_path, capsys):
    table = build / "ishcan" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1] + [lines[2]]) + "\n")
    fails(build, tmp_path, capsys, "not those of")


def test_deck_cells(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nXCs rfin rfp cap_cmim w=48.5u l=48.5u\nxbal rfp 0 sn1 sn2 0 sp1 sp2 vdd balun\n"
                    "x1 vdd 0 a b c d vcm ib tia\n")
    assert datasheet.deck_cells(deck, MAIN["library"]["cells"]) == {"balun", "tia"}
    deck.write_text("* bench\n.include ../cells/ishcan.spice\nxtop vdd 0 rfin ishcan\n")
    assert datasheet.deck_cells(deck, MAIN["library"]["cells"]) == set(MAIN["library"]["cells"])
    with pytest.raises(datasheet.RunError):
        datasheet.deck_cells(tmp_path / "none.sp", MAIN["library"]["cells"])
