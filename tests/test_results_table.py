import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

POINTS = [("tt lbw=0.72n", 68.2, "schematic"), ("ss_cold lbw=0.8n", 66.4, "schematic"), ("ff_hot lbw=0.88n", 69.9, "schematic")]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_worst_follows_the_limit(points):
    assert results_table.worst({"min": 66}, points)[0] == "ss_cold lbw=0.8n"
    assert results_table.worst({"max": 80}, points)[0] == "ff_hot lbw=0.88n"
    assert results_table.worst({"min": 66, "max": 69}, points)[0] == "ff_hot lbw=0.88n"


def test_limit_text():
    assert results_table.limit_text({"min": 99.8}) == "at least 99.8"
    assert results_table.limit_text({"min": -0.5, "max": 0.5}) == "at least -0.5 and at most 0.5"
    assert results_table.limit_text({}) == "shown only"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.table(ROOT / "signoff" / "colbond.toml", tmp_path)


def test_readme_without_markers_fails(tmp_path):
    (tmp_path / "README.md").write_text("# title\n")
    with pytest.raises(SystemExit):
        results_table.main(tmp_path / "README.md", "none")


ROW = '[[spec]]\nname = "zt"\nfigure = "ac.zt_dbohm"\nmin = 66\nunit = "dBohm"\nabout = "Transimpedance"\n'


@pytest.mark.parametrize("order", [1, -1])
def test_table_picks_the_worst_point(tmp_path, order):
    (tmp_path / "config.toml").write_text(ROW)
    entries = ["zt,tt lbw=0.8n,71.1,dBohm,schematic", "zt,ss_cold lbw=0.72n,68.2,dBohm,schematic"][::order]
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(entries) + "\n")
    (tmp_path / "table.md").write_text("| Row | Limit | Status |\n|---|---|---|\n| Transimpedance | at least 66 | met |\n")
    lines = results_table.table(tmp_path / "config.toml", tmp_path)
    assert lines[2] == "| zt | at least 66 | dBohm | 71.1 | 68.2 | ss_cold lbw=0.72n | schematic | met |"


@pytest.mark.parametrize("text, label", [
    ('[library]\ncells = ["tia_pair", "bias"]\nschematic = "cells/{cell}.sp"\n', "schematic"),
    ('[library]\ncells = ["tia_pair", "bias"]\n[[cell]]\nname = "tia_pair"\nlayout = "build/tia_pair.gds"\n',
     "extracted tia_pair, other blocks schematic"),
    ('[library]\ncells = ["tia_pair", "bias"]\nlayout = "build/{cell}.gds"\n[[cell]]\nname = "bias"\nlayout = ""\n',
     "extracted tia_pair, other blocks schematic"),
    ('[library]\ncells = ["tia_pair"]\nlayout = "build/{cell}.gds"\n', "extracted"),
])
def test_netlist_label(tmp_path, text, label):
    (tmp_path / "config.toml").write_text(text)
    assert results_table.netlist_label(tmp_path / "config.toml") == label


# DATASHEET

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet.toml"
VALUES = (CASES / "datasheet_values.csv").read_text().splitlines()
CHARACTERISTICS = {
    "zt": ("68.1", "71.4", "73.5", "extracted core"),
    "linearity": ("-0.3", "0.14", "0.31", "extracted core"),
    "offset": ("-1.2", "1.6", "1.7", "extracted core"),
    "power": ("65.1", "65.1", "65.1", "extracted core"),
    "vce_cold": ("1.84", "", "1.84", "extracted core"),
    "model_zt": ("68", "70.6", "71", "model"),
}


def values_folder(tmp_path, lines):
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics(tmp_path, order):
    folder = values_folder(tmp_path, [VALUES[0], *VALUES[1:][::order]])
    found = {line[0]: (line[4], line[5], line[6], line[7]) for line in results_table.characteristics(CONFIG, folder)}
    assert found == CHARACTERISTICS


def test_characteristics_limits_and_units(tmp_path):
    lines = results_table.characteristics(CONFIG, values_folder(tmp_path, VALUES))
    assert [line[0] for line in lines] == list(CHARACTERISTICS)
    assert lines[1][2:4] == ["at least -0.5 and at most 0.5", "dB"]
    assert lines[0][1] == "Differential transimpedance at 100 MHz"


@pytest.mark.parametrize("text, label", [
    ('[library]\ncells = ["tia_pair"]\nlayout = "build/{cell}.gds"\n', "layout"),
    ('[library]\ncells = ["tia_pair", "bias"]\nschematic = "cells/{cell}.sp"\n', "schematic"),
])
def test_source_follows_the_netlist(tmp_path, text, label):
    (tmp_path / "config.toml").write_text(text)
    assert results_table.source(tmp_path / "config.toml", {"figure": "tia_loop.pm_deg"}) == label
    assert results_table.source(tmp_path / "config.toml", {"figure": "model.bw_error_pct"}) == "model"


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        results_table.characteristics(CONFIG, tmp_path)


@pytest.mark.parametrize("lines, reason", [
    ([VALUES[0], "zt,tt lbw=0.8n,seventy,dBohm,schematic"], "not a number"),
    ([VALUES[0], "zt,tt lbw=0.8n,inf,dBohm,schematic"], "not finite"),
    ([VALUES[0], "zt,tt lbw=0.8n"], "fields"),
    ([VALUES[0], "zt,tt lbw=0.8n,71.4,dBohm,schematic,extra"], "fields"),
    (["row;where;value", "zt;tt lbw=0.8n;71.4"], "no column"),
    ([VALUES[0]], "no values"),
    ([], "no column"),
])
def test_garbled_values_fail(tmp_path, lines, reason):
    with pytest.raises(SystemExit, match=reason):
        results_table.characteristics(CONFIG, values_folder(tmp_path, lines))


@pytest.mark.parametrize("dropped, reason", [
    ("zt,ff_hot lbw=0.8n", "zt has no value at ff_hot lbw=0.8n"),
    ("offset,ss_cold sample", "offset has no value at ss_cold"),
    ("model_zt,tt lbw=0.88n", "model_zt has no value at tt lbw=0.88n"),
])
def test_missing_point_fails(tmp_path, dropped, reason):
    folder = values_folder(tmp_path, [line for line in VALUES if not line.startswith(dropped)])
    with pytest.raises(SystemExit, match=reason):
        results_table.characteristics(CONFIG, folder)


def test_datasheet_replaces_the_marked_text(tmp_path):
    values_folder(tmp_path, VALUES)
    page = tmp_path / "datasheet.rst"
    page.write_text(f"Colbond\n=======\n\n{results_table.DATASHEET_START}\n\nold table\n\n"
                    f"{results_table.DATASHEET_END}\n\nText after.\n")
    results_table.datasheet(page, "commit abc1234, 2027-01-05", f"{CONFIG}:{tmp_path}")
    text = page.read_text()
    assert "old table" not in text
    assert text.startswith("Colbond\n=======\n\n") and text.endswith(f"{results_table.DATASHEET_END}\n\nText after.\n")
    assert f"From ``signoff run {CONFIG}`` (commit abc1234, 2027-01-05)." in text
    assert ".. list-table:: Electrical characteristics" in text
    assert "   * - zt\n     - Differential transimpedance at 100 MHz\n     - at least 66\n     - dBohm\n" \
           "     - 68.1\n     - 71.4\n     - 73.5\n     - extracted core\n" in text
    assert "Typical is the tt value with 0.8 nH, or the worst tt value where a row has no 0.8 nH run." in " ".join(text.split())


def test_datasheet_without_markers_fails(tmp_path):
    values_folder(tmp_path, VALUES)
    (tmp_path / "datasheet.rst").write_text("Colbond\n=======\n")
    with pytest.raises(SystemExit, match="no characteristics markers"):
        results_table.datasheet(tmp_path / "datasheet.rst", "none", f"{CONFIG}:{tmp_path}")


def modes_case(tmp_path):
    """The datasheet case with its linearity row named as a row of the modes, and a page with both marker pairs."""
    config = tmp_path / "modes.toml"
    config.write_text(CONFIG.read_text().replace('name = "linearity"', 'name = "lowgain_linearity"'))
    (tmp_path / "run").mkdir()
    folder = values_folder(tmp_path / "run", [line.replace("linearity,", "lowgain_linearity,") for line in VALUES])
    page = tmp_path / "datasheet.rst"
    page.write_text(f"{results_table.DATASHEET_START}\nold\n{results_table.DATASHEET_END}\n\nModes\n-----\n\n"
                    f"{results_table.MODES_START}\nold modes\n{results_table.MODES_END}\n")
    return config, folder, page


def test_datasheet_puts_the_modes_in_their_own_table(tmp_path):
    config, folder, page = modes_case(tmp_path)
    assert any(line.startswith("lowgain_linearity,") for line in (folder / "values.csv").read_text().splitlines())
    results_table.datasheet(page, "commit abc1234", f"{config}:{folder}")
    main, modes = page.read_text().split("Modes\n-----")
    assert "   * - lowgain_linearity\n" in modes and "   * - lowgain_linearity\n" not in main
    assert "   * - zt\n" in main and "   * - zt\n" not in modes
    assert ".. list-table:: Characteristics of the modes" in modes and "old modes" not in modes


def test_datasheet_modes_markers_must_pair_and_be_filled(tmp_path):
    config, folder, page = modes_case(tmp_path)
    page.write_text(page.read_text().replace(results_table.MODES_END, ""))
    with pytest.raises(SystemExit, match="only one of the modes markers"):
        results_table.datasheet(page, "none", f"{config}:{folder}")
    (tmp_path / "second").mkdir()
    _, _, page = modes_case(tmp_path / "second")
    with pytest.raises(SystemExit, match="no configuration has a row of the modes"):
        results_table.datasheet(page, "none", f"{CONFIG}:{values_folder(tmp_path, VALUES)}")
