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
    count:  int      # RESULT lines the deck must print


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
    result = subprocess.run([binary, "-b", "deck.sp"], cwd=job.folder, env=C.kit_environment(),
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (job.folder / "run.out").write_text(text)
    if result.returncode != 0:
        raise CharError(f"{job.name}: ngspice exited with {result.returncode}")
    return parse(job, text)


def run(jobs, count=None):
    """Every job's rows, in the order given; the first failure stops the stage."""
    binary = ngspice()
    spiceinit = C.spiceinit_text()
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run_one, job, binary, spiceinit) for job in jobs]
        return [future.result() for future in futures]
