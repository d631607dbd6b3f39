import pytest

from opvar import build


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_rows_read_with_reasons(tmp_path):
    path = write(tmp_path, "# comment\n\nopvar:liberty:ICGx1/tt/present not built yet\nplan:fault/derates AOCV tables come later\n")
    assert build.pending_rows(path) == [("opvar:liberty:ICGx1/tt/present", "not built yet"),
                                        ("plan:fault/derates", "AOCV tables come later")]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(ValueError, match="has no reason"):
        build.pending_rows(write(tmp_path, "opvar:spec:pocv\n"))


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.pending_rows(tmp_path / "absent")


@pytest.mark.parametrize("key", ["opvar:arcs", "opvar:reference:tt_0p70v_25c", "opvar:derived_vs_direct",
                                 "opvar:timed_paths:ICGx1", "opvar:derived_vs_direct_sigma"])
def test_accuracy_rows_found(key):
    assert build.accuracy_rows([(key, "reason")]) == [key]


@pytest.mark.parametrize("key", ["opvar:liberty:DLLx2_ASAP7_75t_R/tt_0p50v_25c/present", "opvar:spec:pocv_tables",
                                 "opvar:faults:sigma_swap", "plan:timed_paths"])
def test_other_rows_pass(key):
    assert build.accuracy_rows([(key, "reason")]) == []


# LISTED MISSES LEFT OUT
MISS = {"REF/tt_0p50v_25c/s3p6": "measured miss: pooled sigma fall +40 %"}
REPORT = "# Ring delays\n\n## Statistics of DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6\n\n| a |\n\n## Misses\n\n- REF/tt_0p50v_25c/s3p6 fall\n"
LIBRARY = 'library (x) {\ncell (DHLx1_ASAP7_75t_R) {\n}\n}\n'


def test_listed_miss_left_out_of_reports_and_libraries_passes():
    reports = {"reports/tt_0p50v_25c/ring.md": REPORT + "## Statistics of REF/tt_0p50v_25c/s3p6-swindep\n"}
    libraries = {"lib/opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl3p6.lib": LIBRARY}
    assert build.left_out_problems(MISS, reports, libraries) == []


def test_listed_miss_still_reported_fails():
    reports = {"reports/tt_0p50v_25c/ring.md": REPORT + "## Statistics of REF/tt_0p50v_25c/s3p6\n"}
    problems = build.left_out_problems(MISS, reports, {})
    assert len(problems) == 1 and "reports it under '## Statistics of REF/tt_0p50v_25c/s3p6'" in problems[0]


def test_listed_miss_named_among_the_shards_of_a_statistics_table_fails():
    cells = "# Cell statistics\n\n## Sigma of L 3.6 nm\n\nShards: `DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6`, `REF/tt_0p50v_25c/s3p6`.\n"
    problems = build.left_out_problems(MISS, {"reports/tt_0p50v_25c/cells.md": cells}, {})
    assert len(problems) == 1 and "cells.md reports it under 'Shards:" in problems[0]
    kept = "Shards: `DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6`, `REF/tt_0p50v_25c/s3p6-swindep`.\n"
    assert build.left_out_problems(MISS, {"reports/tt_0p50v_25c/cells.md": kept}, {}) == []


def test_listed_miss_still_in_a_library_of_its_level_fails():
    carried = 'library (x) {\n  cell ("INVx1_ASAP7_75t_R") {\n  }\n}\n'
    libraries = {"lib/opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl3p6.lib": carried,
                 "lib/opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl1p8.lib": carried}
    problems = build.left_out_problems(MISS, {}, libraries)
    assert len(problems) == 1 and "_sl3p6.lib carries INVx1_ASAP7_75t_R" in problems[0]


def test_garbled_miss_key_fails():
    problems = build.left_out_problems({"REF/s3p6": "measured miss"}, {}, {})
    assert len(problems) == 1 and "ring:REF/s3p6" in problems[0]


# ENERGY CYCLE
@pytest.mark.parametrize("written, passes", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_cycle_limit(written, passes):
    assert (build.cycle_problems("p", written, 1.0, 3) == []) is passes


def test_cycle_catches_the_load_share_taken_twice():
    # 5.76 fF at 0.70 V: a second C V^2 of 2.82 fJ on a 1.68 fJ cycle
    assert build.cycle_problems("p", 1.68 - 5.76 * 0.49, 1.68, 3)


@pytest.mark.parametrize("simulated", [0.0, -0.5, float("nan")])
def test_cycle_without_a_positive_reference_fails(simulated):
    assert "not positive" in build.cycle_problems("p", 1.0, simulated, 3)[0]
