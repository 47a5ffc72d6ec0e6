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
