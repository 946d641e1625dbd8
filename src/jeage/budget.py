# ---------------------------------------------------------------------------
# budget.py  Stage times of CI runs for the budget report
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from .errors import FlowError

CI_LIMIT_S         = 3600
TWO_CORE_BUDGET_S  = 2700
STAGE_START = re.compile(r"^=== stage (\S+)$")
STAGE_DONE  = re.compile(r"^=== stage (\S+) done: wall (\d+) s, cpu ([\d.]+) s$")
STUDY_DONE  = re.compile(r"^fault-impact: wall (\d+) s, cpu (\d+) s, workers (\d+)$")


def read_stages(path):
    """Wall and CPU seconds of each finished stage of one .ci/run log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"CI log {path} not found")
    stages, started = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("=== stage "):
            done = STAGE_DONE.match(line)
            start = STAGE_START.match(line)
            if done:
                name = done.group(1)
                if name not in started:
                    raise FlowError(f"{path}: stage {name} ends without a start")
                stages[name] = (int(done.group(2)), float(done.group(3)))
            elif start:
                started.append(start.group(1))
            else:
                raise FlowError(f"{path}: cannot read '{line}'")
    unfinished = [name for name in started if name not in stages]
    if unfinished:
        raise FlowError(f"{path}: stage {', '.join(unfinished)} did not finish")
    if not stages:
        raise FlowError(f"{path}: no stage found")
    return stages


def read_study(path):
    """Wall seconds, CPU seconds and workers of the one fault-impact run of a log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"fault-impact log {path} not found")
    found = [STUDY_DONE.match(line) for line in path.read_text().splitlines()
             if line.startswith("fault-impact:")]
    if len(found) != 1 or found[0] is None:
        raise FlowError(f"{path}: {len(found)} fault-impact time lines, or one that can't be read; "
                        "one of 'fault-impact: wall N s, cpu N s, workers N' is needed")
    wall, cpu, workers = (int(value) for value in found[0].groups())
    return wall, cpu, workers


def budget_report(all_cores_log, two_cores_log, study_log, cores, output, together=False,
                  shared=False, study_shared=False, two_cores="0,1", two_core_shared=False):
    """The budget table; TOGETHER says the two runs shared the machine on cores of their own,
    SHARED that other simulations ran on the machine meanwhile, and STUDY_SHARED the same of
    the fault-impact run."""
    wide = read_stages(all_cores_log)
    narrow = read_stages(two_cores_log)
    study_wall, study_cpu, study_workers = read_study(study_log)
    if list(wide) != list(narrow):
        raise FlowError("the two CI logs ran different stages")
    lines = ["# CI budget", "", "## 1 Result", "",
             f"The table gives the wall and CPU time of each stage of `.ci/run`, from a fresh "
             f"clone with an empty HOME, once on {cores} cores and once limited to two cores "
             f"with `taskset -c {two_cores}`. " + ("The two runs went on at the same time, each on cores "
                                          "of its own." if together else
                                          "The two runs went one after the other"
                                          + ("." if two_core_shared else
                                             ", each alone on the machine."))
             + (" Other simulations of the project ran on the machine at the same time, unpinned, "
                "so the wall times are upper figures." if shared else "")
             + (" Other simulations of the project ran on the other cores during the two-core "
                "run, unpinned, so its wall times are upper figures." if two_core_shared else ""),
             "",
             f"| stage | wall s, {cores} cores | CPU s, {cores} cores | wall s, 2 cores | CPU s, 2 cores |",
             "|---|---|---|---|---|"]
    for name in wide:
        lines.append(f"| {name} | {wide[name][0]} | {wide[name][1]:.0f} | {narrow[name][0]} | "
                     f"{narrow[name][1]:.0f} |")
    total_wide = sum(wall for wall, _ in wide.values())
    total_narrow = sum(wall for wall, _ in narrow.values())
    lines += [f"| all | {total_wide} | {sum(c for _, c in wide.values()):.0f} | {total_narrow} | "
              f"{sum(c for _, c in narrow.values()):.0f} |", "",
              f"CI may take {CI_LIMIT_S} s, and the plan gives it {TWO_CORE_BUDGET_S} s on two "
              f"cores. The two runs take {total_wide} s and {total_narrow} s.", "",
              "## 2 Release studies", "",
              "The release runs the fault-impact study and CI does not. The table gives the "
              "measured time of the step `jeage fault-impact` by itself, after `make "
              "fault-impact` has built "
              "the clean corners that it compares with, so that only the faulty netlists and "
              "the second workload case are simulated."
              + (" Other simulations of the project ran on the machine at the same time, so "
                 "its wall time is an upper figure." if study_shared else ""), "",
              "| study | wall s | CPU s | ngspice processes |", "|---|---|---|---|",
              f"| fault-impact | {study_wall} | {study_cpu} | {study_workers} |", "",
              "## 3 Run", "",
              f"The figures come from `jeage budget {Path(all_cores_log).name} "
              f"{Path(two_cores_log).name} {Path(study_log).name} --cores {cores}"
              + (" --together" if together else "") + (" --shared" if shared else "")
              + (f" --two-cores {two_cores}" if two_cores != "0,1" else "")
              + (" --study-shared" if study_shared else "")
              + (" --two-core-shared" if two_core_shared else "")
              + "` over the logs of the two runs of `.ci/run` and of one run of `make "
              "fault-impact`.", ""]
    Path(output).write_text("\n".join(lines))
    return total_wide, total_narrow
