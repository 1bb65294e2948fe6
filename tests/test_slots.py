"""Simulator slots: a slot is held until its holder lets go, and no more than the count are handed out."""
import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import slots  # noqa: E402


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


def test_count_is_the_cores():
    assert slots.count() >= 1
