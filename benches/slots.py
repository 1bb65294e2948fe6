"""Simulator slots shared by every bench on the machine: one simulator run per core at most.

signoff runs up to eight benches at once and each bench runs its decks side by side, so
without a limit some forty simulators share eight cores. Each run then takes more CPU time
for the same work: one strobe sweep deck took 60 s of CPU with eight copies side by side
and 66 s with sixteen (benches/strobe.py, typical, on this project's 8-core CI machine).
A run takes a slot, a lock on one of the files in the slot folder, and the kernel frees it
when the run's process ends, however it ends.
"""
import contextlib
import fcntl
import os
import pathlib
import tempfile
import time

# how often a run waiting for a slot looks again
POLL = 0.05


def count():
    """Slots on this machine: its cores."""
    return max(1, len(os.sched_getaffinity(0)))


def folder():
    path = pathlib.Path(tempfile.gettempdir()) / "souva-slots"
    path.mkdir(parents=True, exist_ok=True)
    return path


def try_acquire(slots=None):
    """The open lock file of a free slot, or None when every slot is taken."""
    base = folder()
    for k in range(slots or count()):
        handle = open(base / f"slot{k}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def acquire(slots=None):
    """Wait for a free slot and return its open lock file."""
    while True:
        handle = try_acquire(slots)
        if handle is not None:
            return handle
        time.sleep(POLL)


@contextlib.contextmanager
def slot(slots=None):
    """Hold a slot for the body of a with statement."""
    handle = acquire(slots)
    try:
        yield
    finally:
        handle.close()
