# ==============================================================================
# pool.py  Single-threaded ngspice jobs run side by side
# ==============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from muster.char import corners as C


class CharError(RuntimeError):
    """A characterisation job that did not give every figure it owes."""


@dataclass
class Job:
    name:   str
    folder: Path
    deck:   str
    keys:   list
    count:  int             # RESULT lines the deck must print
    cpu:    float = None    # s of ngspice CPU time, once run


# ------------------------------------------------------------------------------
# Effort of a deck
# ------------------------------------------------------------------------------

TRAN    = re.compile(r"^tran (\S+) (\S+)(?: (\S+) (\S+))?$")
FOREACH = re.compile(r"^foreach \S+ (.+)$")
WHILE   = re.compile(r"^while count < (\d+)$")


def effort(deck):
    """Simulated time (s) of a deck's transients and its count of largest steps.

    A transient's largest step is its fourth argument where given, else its
    first.

    A foreach loop repeats its body once per value and a bisection loop once
    per step; an if block runs at most once. A transient whose times are
    control variables has no effort known before the run, and the deck's
    effort is then None.
    """
    repeats, span, steps = [1], 0.0, 0.0
    for line in deck.splitlines():
        line = line.strip()
        if FOREACH.match(line):
            repeats.append(repeats[-1] * len(FOREACH.match(line).group(1).split()))
        elif WHILE.match(line):
            repeats.append(repeats[-1] * int(WHILE.match(line).group(1)))
        elif line.startswith(("if ", "while ")):
            repeats.append(repeats[-1])
        elif line == "end":
            if len(repeats) == 1:
                raise CharError(f"an end without a loop in {deck.splitlines()[0]}")
            repeats.pop()
        elif line.startswith("tran "):
            match = TRAN.match(line)
            if match is None:
                raise CharError(f"unparsed transient {line!r} in {deck.splitlines()[0]}")
            try:
                step, stop = float(match.group(4) or match.group(1)), float(match.group(2))
            except ValueError:
                return None, None
            span += repeats[-1] * stop
            steps += repeats[-1] * stop / step
    if len(repeats) != 1:
        raise CharError(f"an unclosed loop in {deck.splitlines()[0]}")
    return span, steps


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def ngspice():
    binary = os.environ.get("MUSTER_NGSPICE", "ngspice")
    path = shutil.which(binary)
    if path is None:
        raise CharError(f"ngspice not found ({binary})")
    return path


def parse(job, text):
    """RESULT lines of a run as dictionaries of floats."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        row = {}
        for field in line.split()[1:]:
            key, _, value = field.partition("=")
            try:
                row[key] = float(value)
            except ValueError:
                raise CharError(f"{job.name}: {key} has no value in {line.strip()!r}") from None
        missing = [key for key in job.keys if key not in row]
        if missing:
            raise CharError(f"{job.name}: {', '.join(missing)} missing in {line.strip()!r}")
        rows.append(row)
    if len(rows) != job.count:
        errors = [line for line in text.splitlines() if "rror" in line][:5]
        raise CharError(f"{job.name}: {len(rows)} of {job.count} points measured; " + " | ".join(errors))
    return rows


def run_one(job, binary, spiceinit):
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(spiceinit)
    (job.folder / "deck.sp").write_text(job.deck)
    # The run is waited for with wait4, which gives its own CPU time even
    # while other runs share the process.
    with open(job.folder / "run.out", "w") as out:
        process = subprocess.Popen([binary, "-b", "deck.sp"], cwd=job.folder, env=C.kit_environment(),
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    job.cpu = usage.ru_utime + usage.ru_stime
    text = (job.folder / "run.out").read_text()
    if process.returncode != 0:
        raise CharError(f"{job.name}: ngspice exited with {process.returncode}")
    return parse(job, text)


def run(jobs, count=None):
    """Every job's rows, in the order given; the first failure stops the stage.

    The jobs start with the most largest steps first, so that no worker
    waits on a long job at the end of the stage.
    """
    binary = ngspice()
    spiceinit = C.spiceinit_text()
    order = sorted(range(len(jobs)), key=lambda k: -(effort(jobs[k].deck)[1] or 0.0))
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = {k: pool.submit(run_one, jobs[k], binary, spiceinit) for k in order}
        return [futures[k].result() for k in range(len(jobs))]
