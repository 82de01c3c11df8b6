import pytest

from sim import workers


def square(x):
    return x * x


def refuse(x):
    raise ValueError(f"refused {x}")


@pytest.mark.parametrize("most", [1, 3])
def test_side_by_side_returns_each_result_under_its_name(most):
    found = workers.side_by_side({"b": (square, 3), "a": (square, 4), "c": (square, -2)}, most)
    assert found == {"b": 9, "a": 16, "c": 4}
    assert list(found) == ["b", "a", "c"]


@pytest.mark.parametrize("most", [1, 2])
def test_side_by_side_fails_when_one_call_fails(most):
    with pytest.raises(ValueError, match="refused 2"):
        workers.side_by_side({"a": (square, 1), "b": (refuse, 2)}, most)


def test_side_by_side_refuses_no_process():
    with pytest.raises(ValueError):
        workers.side_by_side({"a": (square, 1)}, 0)


def span(x):
    import time
    started = time.monotonic()
    time.sleep(0.3)
    return started, time.monotonic()


def most_at_once(spans):
    """The largest number of the spans that overlap at one moment."""
    events = sorted([(start, 1) for start, _ in spans] + [(end, -1) for _, end in spans])
    count = most = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def test_runnable_reads_the_fourth_field():
    assert workers.runnable("0.13 1.89 6.76 12/240 9240\n") == 12
    assert workers.runnable("7.00 6.50 6.00 3/99 1") == 3


@pytest.mark.parametrize("text", ["", "0.13 1.89 6.76", "0.13 1.89 6.76 twelve/240 9240", "0.1 0.2 0.3 12 240"])
def test_runnable_fails_on_a_garbled_line(text):
    with pytest.raises(ValueError):
        workers.runnable(text)


def test_idle_cores_leaves_out_the_reader():
    # eight cores: nine runnable with the reader is a full machine, three leaves six idle
    assert workers.idle_cores(lambda: "9.0 9.0 9.0 9/300 1", cores=8) == 0
    assert workers.idle_cores(lambda: "2.0 2.0 2.0 3/300 1", cores=8) == 6
    assert workers.idle_cores(lambda: "20.0 20.0 20.0 20/300 1", cores=8) == -11


def test_a_full_machine_runs_the_calls_in_turn(monkeypatch):
    monkeypatch.setattr(workers, "POLL_S", 0.05)
    calls = {k: (span, k) for k in range(3)}
    found = workers.side_by_side(calls, 3, idle=lambda: 0)
    assert most_at_once(found.values()) == 1
    assert list(found) == [0, 1, 2]


def test_idle_cores_let_the_calls_run_together(monkeypatch):
    monkeypatch.setattr(workers, "POLL_S", 0.05)
    calls = {k: (span, k) for k in range(4)}
    assert most_at_once(workers.side_by_side(calls, 3, idle=lambda: 8).values()) == 3


def test_a_failed_load_reading_fails_the_calls(monkeypatch):
    monkeypatch.setattr(workers, "POLL_S", 0.05)

    def garbled():
        return workers.idle_cores(lambda: "no load here")

    with pytest.raises(ValueError, match="unreadable load line"):
        workers.side_by_side({"a": (span, 1), "b": (span, 2)}, 2, idle=garbled)


def sleeper(path):
    """Starts a child process that outlives the call unless it is stopped, then sleeps."""
    import subprocess
    import time
    child = subprocess.Popen(["sleep", "30"])
    path.write_text(str(child.pid))
    time.sleep(30)
    return child.pid


def nested_sleeper(path):
    """A sleeper inside a pool of its own, as a bench's sweep starts its rerun."""
    return workers.side_by_side({"inner": (sleeper, path), "other": (square, 3)}, 2)


def late_refusal(x):
    import time
    time.sleep(1.0)
    raise ValueError(f"refused {x}")


def test_a_failed_call_stops_the_others_and_their_children_at_once(tmp_path):
    import time
    started = time.monotonic()
    pid_file, nested_file = tmp_path / "child", tmp_path / "nested"
    with pytest.raises(ValueError, match="refused 5"):
        workers.side_by_side({"slow": (sleeper, pid_file), "nested": (nested_sleeper, nested_file),
                              "bad": (late_refusal, 5), "later": (square, 2)}, 3)
    assert time.monotonic() - started < 10
    time.sleep(0.5)
    for path in (pid_file, nested_file):
        child = int(path.read_text())
        assert not alive(child)


def test_descendants_follow_the_parents_down():
    import subprocess
    import os
    import signal
    import time
    outer = subprocess.Popen(["sh", "-c", "sleep 5 & sleep 5 & wait"])
    below = []
    try:
        time.sleep(0.3)
        below = workers.descendants(outer.pid)
        assert len(below) == 2 and all(alive(pid) for pid in below)
        assert workers.descendants(below[0]) == []
    finally:
        for pid in below:
            os.kill(pid, signal.SIGKILL)
        outer.kill()
        outer.wait()


def alive(pid):
    """Whether a process runs; a zombie that waits for its new parent to reap it does not."""
    from pathlib import Path
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except FileNotFoundError:
        return False
    return "\nState:\tZ" not in status
