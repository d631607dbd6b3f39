import argparse
import subprocess

import pytest

from opvar import arguments, cli
from opvar import spec as specification

CORNER = "tt_0p50v_25c"
DHL = "DHLx1_ASAP7_75t_R"
DFF = "DFFHQNx2_ASAP7_75t_R"
WRITTEN = ("results", "lib", "reports")

# one accepted command line per subcommand
VALID = {
    "study ring": ["--shard", f"{DHL}/{CORNER}/s1p8", "--samples", "1"],
    "study nominal": ["--cell", DHL, "--corner", CORNER],
    "study constraint": ["--cell", DHL, "--corner", CORNER],
    "study leakage": ["--cell", DHL, "--corner", CORNER],
    "study bench": ["--cell", DFF, "--corner", CORNER, "--sigma", "1.8"],
    "study sigma": ["--shard", f"{DHL}/d_q/{CORNER}/s1p8"],
    "study operating": ["--cell", DHL, "--corner", CORNER],
    "kit": [],
    "ring sample": ["--cell", DHL, "--corner", CORNER],
    "ring uniformity": ["--cell", DHL, "--corner", CORNER],
    "ring gates": [],
    "ring rerun": [],
    "nominal": [],
    "leakage": [],
    "liberty": [],
    "yosys": [],
    "build": [],
    "report": [],
    "benchmark": [],
    "bench sample": ["--cell", DFF, "--corner", CORNER],
    "bench check": [],
    "bench halfstep": [],
    "sigma half-step": [],
    "kit-reference": [],
}

# each kind of bad input on every subcommand that takes it: (subcommand, arguments, what the line must hold)
REFUSED = [
    # the mistyped shard, and shards that name what the specification does not hold
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s9p9", "--samples", "1"],
     f"--shard {DHL}/{CORNER}/s9p9: sigma 9.9 nm is not a level of [sampling] (0, 1.8, 3.6 nm)"),
    ("study ring", ["--shard", f"nokitx1/{CORNER}/s1p8"], "cell nokitx1: not in the ring cells and REF"),
    ("study ring", ["--shard", f"{DFF}/{CORNER}/s1p8"], f"cell {DFF}: not in the ring cells and REF"),
    ("study ring", ["--shard", f"{DHL}/tt_0p90v_25c/s1p8"], "corner tt_0p90v_25c: not in the specification"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8-bogus"], "'bogus' is unknown"),
    ("study ring", ["--shard", f"{DHL}/s1p8"], "is not CELL/CORNER/sSIGMA"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8", "--samples", "0"], "--samples 0: below 1"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8", "--samples", "-5"], "--samples -5: below 1"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8", "--jobs", "0"], "--jobs 0: below 1"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8", "--step-scale", "0"], "--step-scale 0: a step scale must be above 0"),
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s0p0-step0p5", "--step-scale", "0.5"], "--step-scale 0.5: variant"),
    ("study sigma", ["--shard", f"{DHL}/d_q/{CORNER}/s9p9"], "sigma 9.9 nm is not a level of [sampling]"),
    ("study sigma", ["--shard", f"{DHL}/q_d/{CORNER}/s1p8"], "is not in [sigma] arcs"),
    ("study sigma", ["--shard", f"{DHL}/d_q/tt_0p70v_25c/s1p8"], "is not the [sigma] corner"),
    ("study sigma", ["--shard", f"DLLx2_ASAP7_75t_R/d_q/{CORNER}/s1p8-pilot"], "is not in [sigma] pilot_arcs"),
    ("study sigma", ["--shard", "DHLx1/d_q/s1p8"], "is not CELL/ARC/CORNER/sSIGMA"),
    ("study sigma", ["--shard", f"{DHL}/d_q/{CORNER}/s1p8", "--samples", "0"], "--samples 0: below 1"),
    ("study sigma", ["--shard", f"{DHL}/d_q/{CORNER}/s1p8", "--samples", "-5"], "--samples -5: below 1"),
    ("study sigma", ["--shard", f"{DHL}/d_q/{CORNER}/s1p8", "--jobs", "0"], "--jobs 0: below 1"),
    # cells and corners
    ("study nominal", ["--cell", "INVx1_ASAP7_75t_R", "--corner", CORNER], "not in the cells with a nominal bench"),
    ("study nominal", ["--cell", DHL, "--corner", "tt_0p90v_25c"], "--corner tt_0p90v_25c: not in the specification"),
    ("study nominal", ["--cell", DHL, "--corner", CORNER, "--jobs", "0"], "--jobs 0: below 1"),
    ("study constraint", ["--cell", "nokitx1", "--corner", CORNER], "--cell nokitx1: not in [constraints] cells"),
    ("study constraint", ["--cell", DHL, "--corner", "tt_0p90v_25c"], "--corner tt_0p90v_25c"),
    ("study constraint", ["--cell", DHL, "--corner", CORNER, "--tables", "setup_rise", "nope", "--reason", "x"],
     f"--tables nope: not in the constraint tables of {DHL}"),
    ("study constraint", ["--cell", DHL, "--corner", CORNER, "--tables", "setup_rise"], "--reason: a rerun"),
    ("study leakage", ["--cell", "INVx1_ASAP7_75t_R", "--corner", CORNER], "not in [leakage] cells"),
    ("study leakage", ["--cell", DHL, "--corner", "nokit"], "--corner nokit"),
    ("study operating", ["--cell", DFF, "--corner", CORNER], "not in the cells of [sigma] ring_arcs"),
    ("study operating", ["--cell", DHL, "--corner", "tt_0p90v_25c"], "--corner tt_0p90v_25c"),
    ("report", ["--corner", "tt_0p90v_25c"], "--corner tt_0p90v_25c: not in the specification"),
    # levels, sample counts and indices
    ("study bench", ["--cell", "ICGx1_ASAP7_75t_R", "--corner", CORNER, "--sigma", "1.8"],
     "not in [bench] cells and latch_cells"),
    ("study bench", ["--cell", DFF, "--corner", CORNER, "--sigma", "-1"], "--sigma -1: sigma -1 nm is negative"),
    ("study bench", ["--cell", DFF, "--corner", CORNER, "--sigma", "9.9"], "--sigma 9.9: sigma 9.9 nm is not a level"),
    ("study bench", ["--cell", DFF, "--corner", CORNER, "--sigma", "1.8", "--samples", "0"], "--samples 0: below 1"),
    ("study bench", ["--cell", DFF, "--corner", "tt_0p90v_25c", "--sigma", "1.8"], "--corner tt_0p90v_25c"),
    ("ring sample", ["--cell", DHL, "--corner", CORNER, "--sigma", "-1"], "--sigma -1: sigma -1 nm is negative"),
    ("ring sample", ["--cell", DHL, "--corner", CORNER, "--sigma", "0.9"], "--sigma 0.9: sigma 0.9 nm is not a level"),
    ("ring sample", ["--cell", DHL, "--corner", CORNER, "--sample", "-1"], "--sample -1: below 0"),
    ("ring sample", ["--cell", DHL, "--corner", CORNER, "--variant", "bogus"], "--variant bogus"),
    ("ring sample", ["--cell", "nokitx1", "--corner", CORNER], "--cell nokitx1: not in the ring cells and REF"),
    ("ring sample", ["--cell", DHL, "--corner", "tt_0p90v_25c"], "--corner tt_0p90v_25c"),
    ("ring sample", ["--cell", "REF", "--corner", "tt_0p70v_25c"], "no element delay for REF at tt_0p70v_25c"),
    ("ring uniformity", ["--cell", DFF, "--corner", CORNER], f"--cell {DFF}: not in the ring cells and REF"),
    ("bench sample", ["--cell", DFF, "--corner", CORNER, "--sigma", "-1"], "sigma -1 nm is negative"),
    ("bench sample", ["--cell", DFF, "--corner", CORNER, "--sigma", "9.9"], "sigma 9.9 nm is not a level"),
    ("bench sample", ["--cell", DFF, "--corner", CORNER, "--sample", "-1"], "--sample -1: below 0"),
    ("bench sample", ["--cell", "ICGx1_ASAP7_75t_R", "--corner", CORNER], "not in [bench] cells and latch_cells"),
    # profiles, workers and files read
    ("ring rerun", ["--profile", "nope"], "--profile nope: not in [profiles] (ci, full)"),
    ("ring rerun", ["--jobs", "0"], "--jobs 0: below 1"),
    ("build", ["--profile", "nope"], "--profile nope: not in [profiles]"),
    ("bench check", ["--profile", "nope"], "--profile nope: not in [profiles]"),
    ("bench check", ["--jobs", "0"], "--jobs 0: below 1"),
    ("bench halfstep", ["--report", "/nonexistent/bench.md"], "--report /nonexistent/bench.md: no such file"),
    ("bench halfstep", ["--jobs", "0"], "--jobs 0: below 1"),
    ("sigma half-step", ["--jobs", "0"], "--jobs 0: below 1"),
    ("benchmark", ["--jobs", "0"], "--jobs 0: below 1"),
    ("kit-reference", ["--from", "/nonexistent/signoff"], "--from /nonexistent/signoff: no such folder"),
    # argparse's own refusals keep to one line
    ("study ring", ["--shard", f"{DHL}/{CORNER}/s1p8", "--samples", "x"], "argument --samples: invalid int value: 'x'"),
]


def leaves(parser, prefix=()):
    actions = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    if not actions:
        return [" ".join(prefix)]
    return [leaf for name, child in actions[0].choices.items() for leaf in leaves(child, (*prefix, name))]


def snapshot():
    return {str(path): (path.stat().st_mtime_ns, path.stat().st_size)
            for folder in WRITTEN for path in (specification.ROOT / folder).rglob("*")}


@pytest.fixture
def no_simulation(monkeypatch):
    """Any process started is a simulation that a refusal must have stopped before."""
    def refuse(*args, **kwargs):
        raise AssertionError(f"a process was started: {args[0] if args else kwargs}")
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)


def refused(argv, capsys):
    before = snapshot()
    with pytest.raises(SystemExit) as stopped:
        status = cli.main(argv)
        raise SystemExit(status)
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert stopped.value.code == arguments.STATUS
    assert len(lines) == 1 and captured.out == ""
    assert snapshot() == before
    return lines[0]


def test_every_subcommand_has_a_case():
    assert sorted(leaves(cli.parser())) == sorted(VALID)


@pytest.mark.parametrize("command", sorted(VALID))
def test_a_valid_command_line_passes_the_checks(command, tmp_path):
    argv = [*command.split(), *VALID[command]]
    if command == "kit-reference":
        argv += ["--from", str(tmp_path)]
    args = cli.parser().parse_args(argv)
    arguments.check(args, specification.load())


@pytest.mark.parametrize("command, argv, words", REFUSED)
def test_bad_input_is_refused_in_one_line_before_anything_runs(command, argv, words, capsys, no_simulation):
    line = refused([*command.split(), *argv], capsys)
    assert line.startswith(f"opvar {command}: ") and words in line


@pytest.mark.parametrize("command", sorted(VALID))
@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("[kit\nmodels_dir = 1\n", "not TOML (Expected ']' at the end of a table declaration"),
    ("", "no seed, [kit], [corner], [cell]"),
    ("\xff\xfe", "not UTF-8 text"),
])
def test_a_missing_or_garbled_specification_is_refused(command, text, words, tmp_path, capsys, no_simulation):
    path = tmp_path / "spec.toml"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    line = refused(["--spec", str(path), *command.split(), *VALID[command]], capsys)
    assert line == f"opvar {command}: --spec {path}: {line.split(': ', 2)[2]}" and words in line


@pytest.mark.parametrize("argv", [
    ["study", "ring", "--shard", f"{DHL}/{CORNER}/s0p0", "--samples", "1", "--jobs", "1", "--step-scale", "0.5"],
    ["study", "bench", "--cell", DFF, "--corner", CORNER, "--sigma", "0"],
    ["study", "bench", "--cell", "DLLx2_ASAP7_75t_R", "--corner", CORNER, "--sigma", "3.6"],
    ["ring", "sample", "--cell", "REF", "--corner", CORNER, "--sample", "0", "--variant", "swindep"],
    ["study", "constraint", "--cell", DHL, "--corner", CORNER, "--tables", "hold_fall", "--reason", "stress run"],
])
def test_values_at_each_limit_pass(argv):
    arguments.check(cli.parser().parse_args(argv), specification.load())


def test_the_mistyped_shard_makes_no_record(capsys, no_simulation):
    folder = specification.ROOT / "results" / "ring" / DHL / CORNER / "s9p9"
    refused(["study", "ring", "--shard", f"{DHL}/{CORNER}/s9p9", "--samples", "1"], capsys)
    assert not folder.exists()


def test_a_specification_without_a_key_a_command_reads_is_refused():
    spec = specification.load()
    with pytest.raises(arguments.Refused, match=r"no \[sigma\] ring_arcs"):
        arguments.section({"_path": "x.toml", "sigma": {}}, "sigma", "ring_arcs")
    with pytest.raises(arguments.Refused, match=r"no \[cell\]$"):
        arguments.cell({"_path": "x.toml"}, DHL)
    assert arguments.cell(spec, DHL) == DHL
