from pathlib import Path

import pytest

from opvar import synth

CASES = Path(__file__).parent / "cases" / "synth"
BOTH_LATCHES = CASES / "mapping_test_latches.lib"
LOW_LATCH = "DLLx2_ASAP7_75t_R"


def settings(spec, **changes):
    return {**spec, "yosys": {**spec["yosys"], **changes}}


def without_low_latch(tmp_path):
    text = BOTH_LATCHES.read_text()
    path = tmp_path / "no_low_latch.lib"
    path.write_text(text[:text.index(f"  cell ({LOW_LATCH})")] + "}\n")
    return path


# MAPPING
def test_hand_made_library_maps_both_latches(spec, tmp_path):
    assert synth.map_library(spec, BOTH_LATCHES, tmp_path) == []
    counts = synth.cell_counts(tmp_path / "mapping_test_latches.stat.json", spec["yosys"]["top"])
    # four of each latch from the latch stages and four of each from the register's latch pairs
    assert {cell: counts.get(cell) for cell in spec["yosys"]["expected_cells"]} == \
        {"DHLx1_ASAP7_75t_R": 8, "DLLx2_ASAP7_75t_R": 8}
    assert not [cell for cell in counts if cell.startswith("$")]
    assert (tmp_path / "mapping_test_latches.v").read_text().count(LOW_LATCH) == counts[LOW_LATCH]


def test_library_without_low_latch_fails_naming_it(spec, tmp_path):
    problems = synth.map_library(spec, without_low_latch(tmp_path), tmp_path)
    assert any(f"{LOW_LATCH} is not used" in problem and "no such cell" in problem for problem in problems)
    assert any("$_DLATCH_N_ cell(s) left unmapped" in problem for problem in problems)


def test_garbled_library_fails(spec, tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(BOTH_LATCHES.read_text().replace("    area : 0.2187;", "    area 0.2187", 1))
    problems = synth.map_library(spec, path, tmp_path)
    assert problems[0] == "garbled.lib: Yosys failed (exit 1)"
    assert any("Syntax error in liberty file" in problem for problem in problems)


def test_missing_yosys_fails(spec, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert synth.map_library(spec, BOTH_LATCHES, tmp_path) == ["mapping_test_latches.lib: yosys is not on PATH"]


def test_time_out_fails(spec, tmp_path):
    problems = synth.map_library(settings(spec, timeout_s=0.01), BOTH_LATCHES, tmp_path)
    assert problems == ["mapping_test_latches.lib: Yosys timed out after 0.01 s"]


def test_missing_library_fails(spec, tmp_path):
    assert "missing library" in synth.map_library(spec, tmp_path / "absent.lib", tmp_path)[0]


def test_unknown_kit_family_fails(spec, tmp_path):
    problems = synth.map_library(settings(spec, logic_families=["nokit", "INVBUF"]), BOTH_LATCHES, tmp_path)
    assert problems == ["mapping_test_latches.lib: no kit Liberty for family nokit"]


def test_every_library_of_a_folder_is_mapped(spec, tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / BOTH_LATCHES.name).write_text(BOTH_LATCHES.read_text())
    without_low_latch(folder)
    problems = synth.map_all(settings(spec, out_dir=str(tmp_path / "out")), folder)
    assert problems and all(problem.startswith("no_low_latch.lib: ") for problem in problems)


def test_empty_folder_fails(spec, tmp_path):
    assert synth.map_all(spec, tmp_path) == [f"no library in {tmp_path}"]


# LOG AND STATISTICS
def test_harmless_abc_warnings_pass():
    log = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
           'ABC: Warning: Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R").\n')
    assert synth.log_problems(log) == []


def test_dropped_kit_library_and_doubled_error_are_named():
    log = ("ABC: Library with only 2 cell classes cannot be used.\n"
           "Warning: Wire top.\\q is used but has no driver.\n"
           "ERROR: ABC failed with status B\n"
           "ERROR: ABC failed with status B\n")
    assert synth.log_problems(log) == ["ABC: Library with only 2 cell classes cannot be used.",
                                       "Warning: Wire top.\\q is used but has no driver.",
                                       "ERROR: ABC failed with status B"]


def test_garbled_statistics_fail(tmp_path):
    path = tmp_path / "top.stat.json"
    path.write_text('{"modules": {"\\\\top": {"num_cells": 3}}}')
    with pytest.raises(synth.SynthError, match="unreadable statistics"):
        synth.cell_counts(path, "top")
