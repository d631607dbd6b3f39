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
