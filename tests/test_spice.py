# ---------------------------------------------------------------------------
# test_spice.py  ngspice log parsing and the cached job runner
# ---------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from jeage.errors import SimulationError
from jeage.spice import Job, job_key, parse_results, run_job

SCREEN_JOB = "nor3_1/tt/A_Y/B=0_C=0/screen"

FAILED_MEASURE_LOG = """\
No. of Data Rows : 211
 meas tran d1_0 trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1 failed!

RESULT d1_0
Note: Simulation executed from .control section
Error: measure  d1_0  trig(TARG) : out of interval
"""

# Divider: 1.8 V over 3 kOhm above 1 kOhm
DIVIDER_DECK = """\
* resistor divider
V1 in  0   1.8
R1 in  out 3k
R2 out 0   1k
.control
op
echo RESULT v $&v(out)
.endc
.end
"""
DIVIDER_VOLTS = 1.8 * 1e3 / (3e3 + 1e3)

# The ramp reaches 1.8 V but the divider output stops at 0.45 V.
NEVER_CROSSES_DECK = """\
* divider output never reaches half supply
V1 in  0   pwl(0 0 1n 1.8)
R1 in  out 3k
R2 out 0   1k
.control
tran 10p 2n
meas tran d1_0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo RESULT d1_0 $&d1_0
.endc
.end
"""


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def test_results_are_floats():
    job = Job(SCREEN_JOB, "", ["d1_0", "s1_0"])
    results = parse_results(job, "RESULT d1_0 1.5e-10\nRESULT s1_0 4.25e-11\n")
    assert results == {"d1_0": 1.5e-10, "s1_0": 4.25e-11}


def test_failed_measure_names_deck():
    job = Job(SCREEN_JOB, "", ["d1_0"])
    with pytest.raises(SimulationError, match=f"deck {re.escape(SCREEN_JOB)}: .*failed!"):
        parse_results(job, FAILED_MEASURE_LOG)


def test_missing_result_raises():
    job = Job(SCREEN_JOB, "", ["d1_0", "s1_0"])
    with pytest.raises(SimulationError, match=f"deck {re.escape(SCREEN_JOB)}: no value for s1_0"):
        parse_results(job, "RESULT d1_0 1.5e-10\n")


def test_result_that_is_not_a_number_raises():
    job = Job(SCREEN_JOB, "", ["d1_0"])
    with pytest.raises(SimulationError, match="result d1_0 is 'nan-ish', not a finite number"):
        parse_results(job, "RESULT d1_0 nan-ish\n")


# ngspice echoes log(0) as -INF, so non-finite words do reach the log.
@pytest.mark.parametrize("value", ["nan", "-INF"])
def test_non_finite_result_raises(value):
    job = Job(SCREEN_JOB, "", ["d1_0"])
    with pytest.raises(SimulationError, match="d1_0"):
        parse_results(job, f"RESULT d1_0 {value}\n")


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_divider_result_and_cache(tmp_path):
    job = Job("divider/op", DIVIDER_DECK, ["v"])

    first = run_job(job, tmp_path)
    assert first["v"] == pytest.approx(DIVIDER_VOLTS, rel=1e-6)
    assert (tmp_path / "cache" / f"{job_key(job)}.json").is_file()

    # A second ngspice run would make build/runs again.
    shutil.rmtree(tmp_path / "runs")
    second = run_job(job, tmp_path)
    assert second == first
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_unresolved_measure_names_deck(tmp_path):
    job = Job("divider/never_crosses", NEVER_CROSSES_DECK, ["d1_0"])
    with pytest.raises(SimulationError, match=r"deck divider/never_crosses: "):
        run_job(job, tmp_path)
    assert not (tmp_path / "cache").exists()


# ---------------------------------------------------------------------------
# Cache keys
# ---------------------------------------------------------------------------

def test_included_names_skip_section_openers():
    from jeage.spice import included_names

    text = '.lib /models/all.spice tt\n.lib tt\n.include "cell.sp"\n.endl tt\n'
    assert included_names(text) == ["/models/all.spice", "cell.sp"]


def test_digest_follows_nested_includes(tmp_path):
    from jeage.spice import file_digest

    (tmp_path / "child.sp").write_text("* child one\n")
    (tmp_path / "top.sp").write_text(".lib tt\n.include child.sp\n.endl tt\n")
    before = file_digest(tmp_path / "top.sp")
    file_digest.cache_clear()
    (tmp_path / "child.sp").write_text("* child two\n")
    assert file_digest(tmp_path / "top.sp") != before
    file_digest.cache_clear()


def test_missing_include_is_an_error(tmp_path):
    from jeage.spice import file_digest

    (tmp_path / "top.sp").write_text(".include gone.sp\n")
    with pytest.raises(SimulationError, match="gone.sp"):
        file_digest(tmp_path / "top.sp")
    file_digest.cache_clear()


# ---------------------------------------------------------------------------
# Killed and failing processes
# ---------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = "--version" ]; then echo "** ngspice-45 : fake"; exit 0; fi\n'
                      + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_killed_ngspice_names_the_deck(tmp_path, monkeypatch):
    from jeage.spice import run_job

    fake_ngspice(tmp_path, monkeypatch, "kill -9 $$")
    with pytest.raises(SimulationError, match="deck killed/deck: ngspice killed by signal 9"):
        run_job(Job("killed/deck", "* nothing\n.end\n", ["x"]), tmp_path / "build")


def test_ngspice_exit_status_names_the_deck(tmp_path, monkeypatch):
    from jeage.spice import run_job

    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(SimulationError, match="deck failing/deck: ngspice exited 3"):
        run_job(Job("failing/deck", "* nothing\n.end\n", ["x"]), tmp_path / "build")


# ---------------------------------------------------------------------------
# Process limit and shared jobs
# ---------------------------------------------------------------------------

COUNTING_BODY = ('echo start >> "$JEAGE_TEST_LOG"; sleep 0.3; echo end >> "$JEAGE_TEST_LOG"; '
                 'echo "RESULT x 1"')


def most_at_once(log):
    running, most = 0, 0
    for word in log.read_text().split():
        running += 1 if word == "start" else -1
        most = max(most, running)
    return most


def test_a_limit_of_no_process_fails():
    from jeage.spice import limit_processes

    with pytest.raises(SimulationError, match="a limit of 0 ngspice processes"):
        limit_processes(0)


@pytest.mark.parametrize("limit, most", [(1, 1), (2, 2)])
def test_the_limit_holds_pools_that_ask_for_more(tmp_path, monkeypatch, limit, most):
    from jeage import spice

    fake_ngspice(tmp_path, monkeypatch, COUNTING_BODY)
    log = tmp_path / "starts.log"
    monkeypatch.setenv("JEAGE_TEST_LOG", str(log))
    monkeypatch.setattr(spice, "_process_limit", None)
    spice.limit_processes(limit)
    jobs = [Job(f"limited/{n}", f"* deck {n}\n.end\n", ["x"]) for n in range(4)]
    assert spice.run_jobs(jobs, 4, tmp_path / "build") == [{"x": 1.0}] * 4
    assert most_at_once(log) == most
    monkeypatch.setattr(spice, "_process_limit", None)


def test_one_job_reached_by_two_pools_runs_once(tmp_path, monkeypatch):
    from jeage import spice

    fake_ngspice(tmp_path, monkeypatch, COUNTING_BODY)
    log = tmp_path / "starts.log"
    monkeypatch.setenv("JEAGE_TEST_LOG", str(log))
    job = Job("shared/deck", "* one deck\n.end\n", ["x"])
    assert spice.run_jobs([job, job], 2, tmp_path / "build") == [{"x": 1.0}] * 2
    assert log.read_text().split() == ["start", "end"]
