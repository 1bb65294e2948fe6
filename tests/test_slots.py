"""Simulator slots: a slot is held until its holder lets go, and no more than the count are handed out."""
import fcntl
import pathlib
import subprocess
import sys
import tempfile

import slots


def use_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))


def test_two_slots_hand_out_two(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path)
    first, second = slots.try_acquire(2), slots.try_acquire(2)
    assert first is not None and second is not None
    assert slots.try_acquire(2) is None
    second.close()
    third = slots.try_acquire(2)
    assert third is not None
    first.close()
    third.close()


def test_a_slot_held_by_another_process_is_taken(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path)
    holder = subprocess.Popen([sys.executable, "-c", (
        "import sys, tempfile; tempfile.tempdir = sys.argv[1]; sys.path.insert(0, sys.argv[2]); import slots;"
        " h = slots.try_acquire(1); print('held' if h else 'none', flush=True); sys.stdin.read()"),
        str(tmp_path), str(pathlib.Path(slots.__file__).parent)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
        text=True)
    assert holder.stdout.readline().strip() == "held"
    assert slots.try_acquire(1) is None
    holder.stdin.close()
    holder.wait()
    # the kernel frees the lock of a process that ended
    handle = slots.try_acquire(1)
    assert handle is not None
    handle.close()


def test_slot_context_releases(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path)
    with slots.slot(1):
        assert slots.try_acquire(1) is None
    handle = slots.try_acquire(1)
    assert handle is not None
    handle.close()


def test_count_is_at_least_one():
    assert slots.count() >= 1


def hold_lane_marker():
    """A shared lock on the marker, as a running lane bench holds it."""
    handle = open(slots.folder() / "lane", "a")
    fcntl.flock(handle, fcntl.LOCK_SH)
    return handle


def test_reserved_slots_are_the_lanes(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path)
    marker = hold_lane_marker()
    assert slots.lane_running()
    others = [slots.try_acquire(8, reserved=False) for _ in range(5)]
    assert all(others) and slots.try_acquire(8, reserved=False) is None
    lane = [slots.try_acquire(8, reserved=True) for _ in range(3)]
    assert all(lane) and slots.try_acquire(8, reserved=True) is None
    lane[0].close()
    # a slot the lane lets go of stays the lane's while a lane runs, and is open to all after
    assert slots.try_acquire(8, reserved=False) is None
    marker.close()
    assert not slots.lane_running()
    freed = slots.try_acquire(8, reserved=False)
    assert freed is not None
    for handle in others + lane[1:] + [freed]:
        handle.close()


def test_without_a_lane_every_slot_is_open(monkeypatch, tmp_path):
    use_folder(monkeypatch, tmp_path)
    held = [slots.try_acquire(8, reserved=False) for _ in range(8)]
    assert all(held) and slots.try_acquire(8, reserved=False) is None
    for handle in held:
        handle.close()


def test_small_machines_keep_no_slots():
    assert slots.open_to(2, False) == 2
    assert slots.open_to(5, False) == 5
    assert slots.open_to(6, False) == 3
    assert slots.open_to(6, True) == 6
    assert slots.open_to(8, False) == 5


def test_one_slot_a_core(monkeypatch):
    for cores, expected in ((1, 1), (2, 2), (4, 4), (8, 8), (16, 16)):
        monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid, n=cores: set(range(n)))
        assert slots.count() == expected
