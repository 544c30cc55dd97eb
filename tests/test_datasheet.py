"""Datasheet generator"""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def make_run(folder, edit=None):
    """A committed checkout holding the case's configurations, with its reports under build/signoff."""
    shutil.copytree(CASE / "signoff", folder / "signoff")
    shutil.copytree(CASE / "reports", folder / "build" / "signoff")
    (folder / "doc").mkdir()
    shutil.copy(CASE / "timing_scan.csv", folder / "doc" / "timing_scan.csv")
    if edit:
        edit(folder / "build" / "signoff")
    (folder / ".gitignore").write_text("build/\n")
    git = ["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "."], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "case"], check=True)
    return folder


def characteristics(folder):
    lines = datasheet.blocks(folder)["characteristics"]
    rows = {}
    for index, line in enumerate(lines):
        if line.startswith("   * - ") and not line.endswith("- Row"):
            cells = [line[len("   * - "):]]
            for cell in lines[index + 1:index + 8]:
                cells.append(cell[len("     - "):] if cell.startswith("     - ") else "")
            rows[cells[0]] = cells
    return rows


def reorder_values(build, reverse=True):
    path = build / "giera" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *(reversed(lines) if reverse else lines)]) + "\n")


def test_known_rows(tmp_path):
    rows = characteristics(make_run(tmp_path))
    assert rows["prbs_errors"] == ["prbs_errors", "PRBS7 symbol errors", "≤ 0 symbols", "0", "1", "2",
                                   "lane, transistors, cml_div extracted", "missed"]
    assert rows["eye_slow"][2:6] == ["≥ 50 mV at ss", "", "168.9", ""]
    assert rows["dac_span_low"][3:6] == ["445.7", "517.5", "376.9"]
    assert rows["timing_margin"][3:6] == ["0.5963", "0.5481", "0.5772"]
    assert rows["timing_margin"][7] == "met, stretch"
    assert rows["flow_setup_slack"][2:4] == ["≥ 0 ns", "0.1783"]
    assert rows["divider_toggle"][2:6] == ["1.99 to 2.01", "2.000", "2.000", "2.000"]
    assert rows["divider_toggle"][6] == "divider, extracted"


def test_samples_give_the_worst(tmp_path):
    rows = characteristics(make_run(tmp_path))
    assert rows["offset_trimmed"][3] == "7.250 (worst of 3 samples)"
    assert rows["offset_raw_sigma"][3] == "22.31 (sigma of 3 samples)"


def test_worst_in_both_orders():
    high = {"name": "a", "max": 15}
    low = {"name": "b", "min": 0}
    assert datasheet.worst(high, [3.0, 7.0]) == datasheet.worst(high, [7.0, 3.0]) == 7.0
    assert datasheet.worst(low, [3.0, 7.0]) == datasheet.worst(low, [7.0, 3.0]) == 3.0
    with pytest.raises(DatasheetError):
        datasheet.worst({"name": "c", "min": 0, "max": 1}, [0.5])


def test_corner_order_of_the_run_does_not_matter(tmp_path):
    forward = characteristics(make_run(tmp_path / "forward"))
    backward = characteristics(make_run(tmp_path / "backward", lambda build: reorder_values(build)))
    assert forward == backward
    assert backward["dac_span_low"][3:6] == ["445.7", "517.5", "376.9"]


def test_flow_and_powerup_tables(tmp_path):
    generated = datasheet.blocks(make_run(tmp_path))
    flow = "\n".join(generated["flow"])
    assert "- 0.1783\n     - 0.2936" in flow and "- 0.3509\n     - 0.1538" in flow
    assert "- 6518\n" in flow
    powerup = "\n".join(generated["powerup"])
    assert "- 0.3100\n     - 0.3200\n     - 0.3300" in powerup
    assert "- 3001\n     - 3002\n     - 3003" in powerup


def test_run_is_named_by_its_commit(tmp_path):
    folder = make_run(tmp_path)
    commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    text = datasheet.blocks(folder)["run"][0]
    assert f"commit {commit}" in text and "giera SIGNOFF OPEN, cml_div SIGNOFF PASS" in text


def drop_line(build, text):
    path = build / "giera" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(text)))


@pytest.mark.parametrize("edit", [
    pytest.param(lambda build: drop_line(build, "dac_span_low,ss"), id="missing corner"),
    pytest.param(lambda build: drop_line(build, "eye_slow"), id="missing row"),
    pytest.param(lambda build: (build / "giera" / "report.json").unlink(), id="missing report"),
    pytest.param(lambda build: (build / "giera" / "report.json").write_text('{"verdict": "PASS", "checks": '),
                 id="garbled report"),
    pytest.param(lambda build: (build / "giera" / "report.json").write_text('{"verdict": "PASS", "checks": {}}'),
                 id="report without spec"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").unlink(), id="missing values"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").open("a").write("eye_slow,tt,oops,mV,"
                                                                                            "layout\n"),
                 id="garbled value"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").open("a").write("eye_slow,tt\n"),
                 id="short line"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").open("a").write("eye_slow,tt,60,mV,"
                                                                                            "layout\n"),
                 id="value where the row is not judged"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").open("a").write("dac_span_low,mid,1,"
                                                                                            "mV,schematic\n"),
                 id="unknown corner"),
    pytest.param(lambda build: (build / "giera" / "spec" / "flow" / "tt" / "command.log").write_text("cells = 5\n"),
                 id="missing flow figure"),
    pytest.param(lambda build: shutil.rmtree(build / "giera" / "spec" / "powerup" / "ss"), id="missing log"),
    pytest.param(lambda build: (build / "giera" / "spec" / "lane" / "ff" / "command.log").write_text("eye_min_mv = x\n"),
                 id="garbled lane figure"),
    pytest.param(lambda build: (build / "giera" / "spec" / "values.csv").write_text(
        (build / "giera" / "spec" / "values.csv").read_text().replace("445.7,mV,schematic", "445.7,mV,layout")),
        id="netlist against the claimed source"),
])
def test_bad_runs_fail(tmp_path, edit):
    folder = make_run(tmp_path, edit)
    with pytest.raises(DatasheetError):
        datasheet.blocks(folder)


def test_stretch_row_without_a_note_fails(tmp_path):
    def edit(build):
        path = build / "giera" / "report.json"
        report = json.loads(path.read_text())
        report["checks"]["spec"]["notes"] = []
        path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError):
        datasheet.blocks(make_run(tmp_path, edit))


def test_changed_checkout_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "signoff" / "giera.toml").write_text((folder / "signoff" / "giera.toml").read_text() + "\n")
    with pytest.raises(DatasheetError):
        datasheet.blocks(folder)


def test_fill_replaces_each_block_once():
    text = "Head\n\n.. begin generated: run\n\nold\n\n.. end generated: run\n\nTail\n"
    filled = datasheet.fill(text, {"run": ["new"]})
    assert filled == "Head\n\n.. begin generated: run\n\nnew\n\n.. end generated: run\n\nTail\n"
    assert datasheet.fill(filled, {"run": ["new"]}) == filled
    with pytest.raises(DatasheetError):
        datasheet.fill("Head\n", {"run": ["new"]})
    with pytest.raises(DatasheetError):
        datasheet.fill(text + text, {"run": ["new"]})


SHEET = "".join(f".. begin generated: {name}\n.. end generated: {name}\n"
                for name in ("run", "characteristics", "flow", "powerup", "lane", "model", "timing_scan"))
README = "# Results\n<!-- begin generated: results -->\n<!-- end generated: results -->\n"


def test_main_writes_both_files(tmp_path):
    folder = make_run(tmp_path / "run")
    sheet, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    sheet.write_text(SHEET)
    readme.write_text(README)
    assert datasheet.main([str(folder), "--datasheet", str(sheet), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "| giera: eye_slow | ≥ 50 mV at ss |  | 168.9 |  | lane, transistors, cml_div extracted | met |" in text
    assert "| cml_div: divider_toggle | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | divider, extracted | met |" in text
    assert "offset_raw_sigma" not in text and "offset_raw_sigma" in sheet.read_text()


@pytest.mark.parametrize("readme_text", [README, "# Results\n"], ids=["bad run", "readme without its block"])
def test_main_writes_nothing_on_a_failure(tmp_path, readme_text):
    broken = readme_text == README
    folder = make_run(tmp_path / "run", (lambda build: (build / "giera" / "report.json").unlink()) if broken else None)
    sheet, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    sheet.write_text(SHEET)
    readme.write_text(readme_text)
    assert datasheet.main([str(folder), "--datasheet", str(sheet), "--readme", str(readme)]) == 1
    assert sheet.read_text() == SHEET and readme.read_text() == readme_text


def test_lane_and_model_tables_keep_the_corners_apart(tmp_path):
    generated = datasheet.blocks(make_run(tmp_path))
    lane = "\n".join(generated["lane"])
    assert "- 161.5\n     - 162.5\n     - 163.5" in lane
    assert "- 592\n" in lane
    model = "\n".join(generated["model"])
    assert "- 0.5910\n     - 0.5920\n     - 0.5930" in model
    assert "- 8.401\n     - 8.402\n     - 8.403" in model


def test_source_follows_the_drawn_cells():
    assert datasheet.source_of("divider", ["cml_div"]) == "divider, extracted"
    assert datasheet.source_of("divider", []) == "divider, schematic"
    assert datasheet.source_of("lane", ["cml_div"]) == "lane, transistors, cml_div extracted"
    assert datasheet.source_of("lane", []) == "lane, transistors"
    assert datasheet.source_of("offset", ["cml_div"]) == "offset, schematic"
    assert datasheet.source_of("pi", ["cml_div"]) == "pi, clock path, cml_div extracted"
    assert datasheet.source_of("training", ["cml_div"]) == "training, short model"
    with pytest.raises(DatasheetError):
        datasheet.bench_of({"name": "x", "figure": "nokit.figure"})


def test_a_swept_row_lists_its_values_in_the_sweep_order():
    row = {"name": "pi_delay_temp", "unit": "ps", "min": 0, "max": 500, "corners": ["tt"],
           "at": {"temp": [-40, 27, 125]}}
    entries = [("tt temp=125", 101.239, "schematic"), ("tt temp=-40", 95.3738, "schematic"),
               ("tt temp=27", 94.2062, "schematic")]
    assert datasheet.corner_values(row, entries) == {"tt": (None, "95.37, 94.21, 101.2 at temp -40, 27, 125")}
    assert datasheet.corner_values(row, list(reversed(entries))) == datasheet.corner_values(row, entries)


def test_a_sweep_missing_a_point_or_beside_a_value_fails():
    row = {"name": "pi_delay_temp", "unit": "ps", "min": 0, "max": 500, "corners": ["tt"],
           "at": {"temp": [-40, 27, 125]}}
    with pytest.raises(DatasheetError, match="not those of its at key"):
        datasheet.corner_values(row, [("tt temp=-40", 95.4, "schematic"), ("tt temp=27", 94.2, "schematic")])
    with pytest.raises(DatasheetError, match="a sweep and a value"):
        datasheet.corner_values(row, [("tt", 94.2, "schematic"), ("tt temp=-40", 95.4, "schematic"),
                                      ("tt temp=27", 94.2, "schematic"), ("tt temp=125", 101.2, "schematic")])


def test_timing_scan_table(tmp_path):
    print("the timing scan's three points with their errors and openings, and the commit it ran on")
    lines = datasheet.blocks(make_run(tmp_path))["timing_scan"]
    text = "\n".join(lines)
    assert lines[0].endswith("on the sources of 1234abc.")
    assert "- trained code\n     - 84\n     - +0.0\n     - 0 in 264" in text
    assert "- model's low edge\n     - 62\n     - -171.9\n     - 3 in 264" in text
    assert "0.700 UI, centre 0.0073 UI away" in text and "mid eye of ck_e is closed" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# Generated by make timing-scan on the sources of 1234abc\n", ""),
    lambda text: text.replace("trained,84", "trained,128"),
    lambda text: text.replace("low_edge,62,-171.9,3", "low_edge,62,-171.9,300"),
    lambda text: text.replace("high_edge", "top_edge"),
    lambda text: text.replace(",errors,", ",fails,"),
    lambda text: text.replace("trained,84,0.0", "trained,84,zero"),
    lambda text: "\n".join(text.splitlines()[:3]) + "\n",
])
def test_garbled_timing_scan_fails(tmp_path, change):
    path = tmp_path / "timing_scan.csv"
    path.write_text(change((CASE / "timing_scan.csv").read_text()))
    with pytest.raises(DatasheetError):
        datasheet.timing_scan_table(path)
    with pytest.raises(DatasheetError):
        datasheet.timing_scan_table(tmp_path / "missing.csv")
