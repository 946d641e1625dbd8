# ---------------------------------------------------------------------------
# test_budget.py  Reading stage times from CI logs
# ---------------------------------------------------------------------------

import pytest

from jeage.budget import budget_report, read_stages, read_study
from jeage.errors import FlowError

LOG = """=== stage venv
pip output
=== stage venv done: wall 64 s, cpu 50.5 s
=== stage test
=== stage test done: wall 23 s, cpu 40 s
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_stages_are_read(tmp_path):
    assert read_stages(write(tmp_path, "log", LOG)) == {"venv": (64, 50.5), "test": (23, 40.0)}


def test_unfinished_stage_fails(tmp_path):
    with pytest.raises(FlowError, match="signoff did not finish"):
        read_stages(write(tmp_path, "log", LOG + "=== stage signoff\n"))


def test_garbled_stage_line_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_stages(write(tmp_path, "log", LOG + "=== stage signoff done in 5 s\n"))


def test_missing_log_and_empty_log_fail(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        read_stages(tmp_path / "none")
    with pytest.raises(FlowError, match="no stage"):
        read_stages(write(tmp_path, "log", "nothing\n"))


STUDY = "measured nor3_4\nfault-impact: wall 1234 s, cpu 8800 s, workers 8\nwrote report\n"


def test_report_sums_each_run(tmp_path):
    wide = write(tmp_path, "wide", LOG)
    narrow = write(tmp_path, "narrow", LOG.replace("64 s", "70 s"))
    study = write(tmp_path, "study", STUDY)
    assert budget_report(wide, narrow, study, 8, tmp_path / "budget.md") == (87, 93)
    text = (tmp_path / "budget.md").read_text()
    assert "| venv | 64 | 50 | 70 | 50 |" in text
    assert "| fault-impact | 1234 | 8800 | 8 |" in text


def test_study_time_is_read_once_and_a_missing_or_garbled_one_fails(tmp_path):
    assert read_study(write(tmp_path, "one", STUDY)) == (1234, 8800, 8)
    with pytest.raises(FlowError, match="not found"):
        read_study(tmp_path / "absent")
    with pytest.raises(FlowError, match="0 fault-impact time lines"):
        read_study(write(tmp_path, "none", "nothing\n"))
    with pytest.raises(FlowError, match="2 fault-impact time lines"):
        read_study(write(tmp_path, "two", STUDY + STUDY))
    with pytest.raises(FlowError, match="can't be read"):
        read_study(write(tmp_path, "garbled", "fault-impact: wall 12.5 s, cpu 80 s, workers 8\n"))


def test_logs_of_different_stages_fail(tmp_path):
    wide = write(tmp_path, "wide", LOG)
    narrow = write(tmp_path, "narrow", LOG.split("=== stage test\n")[0])
    with pytest.raises(FlowError, match="different stages"):
        budget_report(wide, narrow, write(tmp_path, "study", STUDY), 8, tmp_path / "budget.md")


def one_stage_logs(tmp_path):
    """Logs of two CI runs of one stage each, and of one fault-impact run."""
    wide, narrow = tmp_path / "wide.log", tmp_path / "narrow.log"
    wide.write_text("=== stage venv\n=== stage venv done: wall 10 s, cpu 9.0 s\n")
    narrow.write_text("=== stage venv\n=== stage venv done: wall 12 s, cpu 9.5 s\n")
    return wide, narrow, write(tmp_path, "study", STUDY)


def test_report_says_whether_the_runs_shared_the_machine(tmp_path):
    wide, narrow, study = one_stage_logs(tmp_path)
    budget_report(wide, narrow, study, 8, tmp_path / "apart.md")
    budget_report(wide, narrow, study, 6, tmp_path / "together.md", together=True)
    budget_report(wide, narrow, study, 6, tmp_path / "shared.md", together=True, shared=True)
    assert "one after the other" in (tmp_path / "apart.md").read_text()
    assert "at the same time" in (tmp_path / "together.md").read_text()
    assert "upper figures" not in (tmp_path / "together.md").read_text()
    assert "upper figures" in (tmp_path / "shared.md").read_text()


def test_report_names_the_cores_of_the_two_core_run(tmp_path):
    wide, narrow, study = one_stage_logs(tmp_path)
    budget_report(wide, narrow, study, 8, tmp_path / "low.md")
    budget_report(wide, narrow, study, 8, tmp_path / "high.md", two_cores="6,7")
    assert "`taskset -c 0,1`" in (tmp_path / "low.md").read_text()
    high = (tmp_path / "high.md").read_text()
    assert "`taskset -c 6,7`" in high and "--two-cores 6,7" in high
    assert "during the two-core run" not in high


def test_report_says_whether_the_two_core_run_shared_the_machine(tmp_path):
    wide, narrow, study = one_stage_logs(tmp_path)
    budget_report(wide, narrow, study, 8, tmp_path / "quiet.md")
    budget_report(wide, narrow, study, 8, tmp_path / "busy.md", two_core_shared=True)
    assert "during the two-core run" not in (tmp_path / "quiet.md").read_text()
    busy = (tmp_path / "busy.md").read_text()
    assert "during the two-core run" in busy and "--two-core-shared" in busy


def test_report_says_whether_the_study_shared_the_machine(tmp_path):
    wide, narrow, study = one_stage_logs(tmp_path)
    budget_report(wide, narrow, study, 6, tmp_path / "alone.md", together=True)
    budget_report(wide, narrow, study, 6, tmp_path / "shared.md", together=True,
                  study_shared=True)
    alone, shared = (tmp_path / "alone.md").read_text(), (tmp_path / "shared.md").read_text()
    assert "its wall time is an upper figure" not in alone
    assert "its wall time is an upper figure" in shared and "--study-shared" in shared
    assert "the wall times are upper figures" not in shared
