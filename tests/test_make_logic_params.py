# Generator of the logic bench's parameter files
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_logic_params", ROOT / "tables" / "make_logic_params.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

SCALARS = "\n".join(f"# deck blocks.sp: {key}\n{key} = {index + 1}.5\n" for index, key in enumerate(generator.SCALARS))


def source(corner, scalars=SCALARS):
    return (f"# SHRIKE loop model parameters at {corner} (1.14 V, -40 C)\n#\n# Keys and units:\n#   f_ref  Hz\n\n"
            f"{scalars}\n# tune decks: every band\ntune_vreg = 0.65 0.9\ntune_band = 0 1e8 2e8\ntune_band = 1 1.1e8 2.1e8\n")


SCHEMATIC_CELLS = "* The cells of bench model\n.subckt bias vdd vss\n.ends\n.subckt ring vreg out vss\n.ends\n"
EXTRACTED_CELLS = ("* The cells of bench model\n.subckt bias vdd vss\n.ends\n* ring, extracted by Magic\n"
                   ".subckt ring vreg out vss\n.ends\n")


def run_folder(base, corner, text=None, netlist="schematic", cells=SCHEMATIC_CELLS):
    """A model-bench run folder as signoff sim leaves it, with only the files that the generator reads."""
    folder = base / f"run_{corner}"
    (folder / "spec" / "model" / corner).mkdir(parents=True)
    (folder / "spec" / "model" / corner / "model.params").write_text(source(corner) if text is None else text)
    (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nbandwidth_low,{corner},2,MHz,{netlist}\n")
    if cells is not None:
        (folder / "spec" / "model" / corner / "cells.spice").write_text(cells)
    return folder


def arguments(base, **texts):
    return [f"{corner}={run_folder(base, corner, texts.get(corner))}" for corner in generator.CORNERS]


def test_writes_a_file_a_corner_that_names_its_run(tmp_path):
    print("four files, each key under its run and deck")
    out = tmp_path / "cases"
    assert generator.main(["--commit", "abc1234", "--out", str(out), *arguments(tmp_path)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["logic_fast_hot.params", "logic_slow.params",
                                                           "logic_slow_cold.params", "logic_tt.params"]
    for corner in generator.CORNERS:
        lines = (out / f"logic_{corner}.params").read_text().splitlines()
        assert lines[0] == f"# SHRIKE loop model parameters at {corner} (1.14 V, -40 C) for the logic bench"
        assert lines[1] == generator.MARKER
        assert f"--commit abc1234 tt={tmp_path}/run_tt slow={tmp_path}/run_slow slow_cold=" in lines[3]
        assert f"--corner {corner} --out {tmp_path}/run_{corner}` on commit abc1234 (schematic)." in lines[4]
        label = f"# run {tmp_path}/run_{corner} (model bench at {corner}, commit abc1234), "
        assert lines[lines.index("filter_r = 7.5") - 1] == label + "deck blocks.sp: filter_r"
        assert lines[lines.index("tune_vreg = 0.65 0.9") - 1] == label + "tune decks: every band"
        assert lines[-2:] == ["tune_band = 0 1e8 2e8", "tune_band = 1 1.1e8 2.1e8"]


def test_values_are_copied_exactly(tmp_path):
    print("values kept to the last digit")
    text = source("tt").replace("filter_r = 7.5", "filter_r = 1603.8590856811613")
    out = tmp_path / "cases"
    assert generator.main(["--commit", "abc1234", "--out", str(out), *arguments(tmp_path, tt=text)]) == 0
    assert "\nfilter_r = 1603.8590856811613\n" in (out / "logic_tt.params").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("at slow_cold (", "at fast_hot ("), "not slow_cold"),
    (lambda text: text.replace("filter_c = 8.5\n", ""), "lacks filter_c"),
    (lambda text: text.replace("# deck blocks.sp: reg_tau\n", ""), "reg_tau has no source"),
    (lambda text: text.replace("preset_v = 10.5", "preset_v 10.5"), "expected 'key = value'"),
    (lambda text: text.replace("vdd = 2.5", "vdd = 2.5\n# again\nvdd = 2.5"), "vdd repeated"),
    (lambda text: "", "not the model bench's title"),
])
def test_a_bad_source_writes_nothing(tmp_path, capsys, change, message):
    print(f"refused: {message}")
    out = tmp_path / "cases"
    texts = {"slow_cold": change(source("slow_cold"))}
    assert generator.main(["--commit", "abc1234", "--out", str(out), *arguments(tmp_path, **texts)]) == 1
    assert message in capsys.readouterr().out
    assert not out.exists()


def test_writes_only_the_corners_given(tmp_path, capsys):
    print("one run gives its own file and leaves the others alone")
    out = tmp_path / "cases"
    out.mkdir()
    (out / "logic_tt.params").write_text("kept\n")
    folder = run_folder(tmp_path, "slow", cells=EXTRACTED_CELLS)
    assert generator.main(["--commit", "abc1234", "--out", str(out), f"slow={folder}"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["logic_slow.params", "logic_tt.params"]
    assert (out / "logic_tt.params").read_text() == "kept\n"
    lines = (out / "logic_slow.params").read_text().splitlines()
    assert lines[3] == f"# Made by `python3 tables/make_logic_params.py --commit abc1234 slow={folder}`"
    assert lines[4].endswith(f"--corner slow --out {folder}` on commit abc1234 (schematic, ring extracted).")


def test_copies_the_measured_marks_of_every_band(tmp_path):
    print("tune_measured rows are copied like the tune_band rows")
    marks = "tune_measured = 0 1 1\ntune_measured = 1 0 1\n"
    out = tmp_path / "cases"
    folder = run_folder(tmp_path, "slow", text=source("slow") + marks)
    assert generator.main(["--commit", "abc1234", "--out", str(out), f"slow={folder}"]) == 0
    lines = (out / "logic_slow.params").read_text().splitlines()
    assert lines[-4:] == ["tune_band = 0 1e8 2e8", "tune_band = 1 1.1e8 2.1e8", "tune_measured = 0 1 1",
                          "tune_measured = 1 0 1"]


def test_missing_run_or_corner_fails(tmp_path, capsys):
    print("refused: no run, a missing folder, a bad commit, an unknown corner, a corner twice")
    given = arguments(tmp_path)
    with pytest.raises(SystemExit):
        generator.main(["--commit", "abc1234"])
    assert generator.main(["--commit", "abc1234", *given[:2], f"fast_hot={tmp_path}/absent"]) == 1
    assert "cannot read" in capsys.readouterr().out
    assert generator.main(["--commit", "main", *given]) == 1
    assert "is not a commit" in capsys.readouterr().out
    assert generator.main(["--commit", "abc1234", *given[:3], "nokit=x"]) == 1
    assert "CORNER=RUN_FOLDER" in capsys.readouterr().out
    assert generator.main(["--commit", "abc1234", *given, given[0]]) == 1
    assert "tt given twice" in capsys.readouterr().out


def test_a_run_without_its_cells_fails(tmp_path, capsys):
    print("refused: no cells.spice, or one with no subcircuit")
    out = tmp_path / "cases"
    folder = run_folder(tmp_path, "slow", cells=None)
    assert generator.main(["--commit", "abc1234", "--out", str(out), f"slow={folder}"]) == 1
    assert "cannot read" in capsys.readouterr().out
    (folder / "spec" / "model" / "slow" / "cells.spice").write_text("* nothing here\n")
    assert generator.main(["--commit", "abc1234", "--out", str(out), f"slow={folder}"]) == 1
    assert "holds no subcircuit" in capsys.readouterr().out
    assert not out.exists()


def test_a_run_without_its_netlist_fails(tmp_path, capsys):
    print("refused: values.csv without the corner")
    given = arguments(tmp_path)
    (tmp_path / "run_tt" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert generator.main(["--commit", "abc1234", "--out", str(tmp_path / "cases"), *given]) == 1
    assert "names no single netlist for tt" in capsys.readouterr().out
