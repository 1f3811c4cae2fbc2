"""Batch runner and transient-fallback tests."""

import shutil
from pathlib import Path

import pytest

from konref import blocks, noise, readout, saturation

CASES = Path(__file__).resolve().parent / "cases"

# Logs as the batch runner writes them: stdout, a marker line, stderr
# The fallback log is ngspice-45's on tests/cases/fallback_probe.sp; the clean one is cut from a
# block run of A1 at tt, three operating points each found by true gmin stepping.
FALLBACK_LOG = (CASES / "fallback_log.txt").read_text()
CLEAN_LOG = (CASES / "clean_op_log.txt").read_text()


def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is missing, so the runner cannot be tested"


# Detection in a typed log

def test_fallback_log_fails():
    with pytest.raises(readout.ReadoutError, match="transient fallback"):
        readout.check_operating_points(FALLBACK_LOG)


@pytest.mark.parametrize("line", readout.FALLBACK_NOTES)
def test_each_fallback_note_fails_alone(line):
    # Check that either note alone is enough, in a log that is otherwise clean
    with pytest.raises(readout.ReadoutError, match="transient fallback"):
        readout.check_operating_points(CLEAN_LOG + line + "\n")


def test_fallback_notes_are_in_the_typed_log():
    for note in readout.FALLBACK_NOTES:
        assert note in FALLBACK_LOG.splitlines()


def test_clean_log_known_answer():
    analyses = readout.check_operating_points(CLEAN_LOG)
    print(f"clean log: {analyses} analyses")
    assert analyses == 3


def test_completed_source_stepping_passes():
    # ngspice's wording when source stepping finds the point, typed from its messages
    text = CLEAN_LOG + (
        "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
        "Note: Starting source stepping\nNote: Source stepping completed\n"
    )
    assert readout.check_operating_points(text) == 3


def test_failed_source_stepping_with_an_error_passes_here():
    # The error itself is check_errors' to fail; the log is whole
    text = CLEAN_LOG + "Note: Starting source stepping\nWarning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
    assert readout.check_operating_points(text) == 3
    with pytest.raises(readout.ReadoutError):
        readout.check_errors(text)


@pytest.mark.parametrize("text", [None, "", " \n\n", b"Doing analysis at TEMP = 27"])
def test_missing_log_fails(text):
    with pytest.raises(readout.ReadoutError, match="no ngspice log"):
        readout.check_operating_points(text)


@pytest.mark.parametrize(
    "log, end",
    [
        # Inside a stepping
        (CLEAN_LOG, "Note: Starting true gmin stepping\n"),
        # After a failed gmin stepping, before the next one
        (CLEAN_LOG, "Warning: Dynamic gmin stepping failed\n"),
        # After a failed source stepping, before ngspice's outcome
        (FALLBACK_LOG, "Warning: source stepping failed\n"),
    ],
)
def test_cut_log_fails(log, end):
    cut = log[: log.rindex(end) + len(end)]
    with pytest.raises(readout.ReadoutError, match="cut short"):
        readout.check_operating_points(cut)


@pytest.mark.parametrize(
    "line",
    [
        "Note: Starting dynamic gmin steppin",
        "Note: Starting gmin and source stepping",
        "Warning: Dynamic gmin stepping gave up",
        "Note: Transient op sta",
        "Note: transient OP started",
    ],
)
def test_garbled_line_fails(line):
    with pytest.raises(readout.ReadoutError):
        readout.check_operating_points(CLEAN_LOG + line + "\n")


def test_outcome_without_its_start_fails():
    with pytest.raises(readout.ReadoutError, match="garbled"):
        readout.check_operating_points(CLEAN_LOG + "Note: True gmin stepping completed\n")


def test_log_without_an_analysis_fails():
    text = CLEAN_LOG.replace("Doing analysis at TEMP", "Doing nothing at TEMP")
    with pytest.raises(readout.ReadoutError, match="no analysis"):
        readout.check_operating_points(text)
    assert readout.check_operating_points(text, analysed=False) == 0


# Runner on ngspice

def test_runner_fails_the_fallback(tmp_path):
    needs_ngspice()
    deck = tmp_path / "fallback_probe.sp"
    shutil.copy(CASES / "fallback_probe.sp", deck)
    with pytest.raises(readout.ReadoutError, match="transient fallback"):
        readout.run_batch(str(deck), str(tmp_path), str(tmp_path / "probe.log"))

    # Check that the log keeps the notes that the detection relies on
    log = (tmp_path / "probe.log").read_text()
    for note in readout.FALLBACK_NOTES:
        assert note in log.splitlines()
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_runner_passes_a_clean_run(tmp_path):
    needs_ngspice()
    deck = tmp_path / "clean_probe.sp"
    shutil.copy(CASES / "clean_probe.sp", deck)
    stdout, stderr = readout.run_batch(str(deck), str(tmp_path), str(tmp_path / "probe.log"))
    print(stdout)
    assert readout.parse_values(stdout, ["half"])["half"] == pytest.approx(0.5)
    assert "* stderr" in (tmp_path / "probe.log").read_text()


def test_runner_fails_an_error(tmp_path):
    needs_ngspice()
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "clean_probe.sp").read_text().replace("print half", "print v(nonexistent)"))
    with pytest.raises(readout.ReadoutError):
        readout.run_batch(str(deck), str(tmp_path), str(tmp_path / "broken.log"))


def test_runner_fails_a_missing_deck(tmp_path):
    needs_ngspice()
    with pytest.raises(readout.ReadoutError):
        readout.run_batch(str(tmp_path / "none.sp"), str(tmp_path), str(tmp_path / "none.log"))


def test_session_fails_the_fallback(tmp_path):
    needs_ngspice()
    deck = tmp_path / "fallback_probe.sp"
    deck.write_text((CASES / "fallback_probe.sp").read_text().split(".control")[0] + ".end\n")
    with pytest.raises(readout.ReadoutError, match="transient fallback"):
        with readout.Simulator(str(deck), str(tmp_path), str(tmp_path / "session.log")) as simulator:
            simulator.run(["op", "print v(1)"])


# Each bench's runner goes through the one runner

@pytest.mark.parametrize(
    "call, error",
    [
        (lambda folder: blocks.run((CASES / "fallback_probe.sp").read_text(), folder, "probe"), blocks.BlockError),
        (lambda folder: saturation.run(str(shutil.copy(CASES / "fallback_probe.sp", folder)), folder), saturation.SaturationError),
        (lambda folder: noise.run_deck(str(shutil.copy(CASES / "fallback_probe.sp", folder)), folder, f"{folder}/probe.log"), noise.NoiseError),
    ],
)
def test_bench_runners_fail_the_fallback(tmp_path, call, error):
    needs_ngspice()
    with pytest.raises(error, match="transient fallback"):
        call(str(tmp_path))


def test_runner_fails_a_run_over_its_time(tmp_path):
    needs_ngspice()
    deck = tmp_path / "long.sp"
    deck.write_text((CASES / "clean_probe.sp").read_text().replace("op\n", "op\ntran 1p 1m\n"))
    with pytest.raises(readout.ReadoutError, match="ran over"):
        readout.run_batch(str(deck), str(tmp_path), str(tmp_path / "long.log"), timeout=0.5)
    assert "stopped after 0.5 s" in (tmp_path / "long.log").read_text()
