"""Simulator slots shared by every bench on the machine: one simulator run per core at most.

signoff runs up to eight benches at once and each bench runs its decks side by side, so
without a limit some forty simulators share eight cores. Each run then takes more CPU time
for the same work, and more so the more runs share the machine: a short strobe sweep deck
(benches/strobe.py, typical, 24 codes) took 44 s of CPU alone on this project's 8-core CI
machine, 52 s each with four copies side by side, 60 s with six, 60 to 66 s with eight and
66 s with sixteen. The whole of .ci/run took 151 CPU minutes both with six slots and with
eight, and 32 minutes against 22, so there is one slot a core.
A run takes a slot, a lock on one of the files in the slot folder, and the kernel frees it
when the run's process ends, however it ends.

The lane is the longest chain of a sign-off run (its characterisation, its training, then
one deck of about ten minutes at each corner), so while a lane bench runs some slots are
kept for its runs: the other benches wait for the rest rather than hold the lane back. A
lane bench holds a shared lock on a marker file while it runs; when none does, every slot
is open to every run.
"""
import contextlib
import fcntl
import os
import pathlib
import tempfile
import time

# how often a run waiting for a slot looks again
POLL = 0.05
# slots that only the lane's runs take, one a corner, on machines with at least twice as many
RESERVED = 3

_reserved = False
_marker = None


def count():
    """Slots on this machine: its cores."""
    return max(1, len(os.sched_getaffinity(0)))


def use_reserved():
    """Let this process's runs take the reserved slots too, and keep them while it runs (the lane bench)."""
    global _reserved, _marker
    _reserved = True
    _marker = open(folder() / "lane", "a")
    fcntl.flock(_marker, fcntl.LOCK_SH)


def lane_running():
    """Whether a lane bench holds the marker."""
    with open(folder() / "lane", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        return False


def open_to(slots, reserved):
    """How many of the slots a run may take."""
    if reserved or slots < 2 * RESERVED:
        return slots
    return slots - RESERVED


def folder():
    path = pathlib.Path(tempfile.gettempdir()) / "souva-slots"
    path.mkdir(parents=True, exist_ok=True)
    return path


def try_acquire(slots=None, reserved=None):
    """The open lock file of a free slot, or None when every slot open to the run is taken."""
    base = folder()
    total = slots or count()
    reserved = _reserved if reserved is None else reserved
    # the lane takes the kept slots first, so that the others stay open to the other benches
    if reserved:
        order = range(total - 1, -1, -1)
    else:
        order = range(open_to(total, not lane_running()))
    for k in order:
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
