import pytest

from sim import workers


def square(x):
    return x * x


def refuse(x):
    raise ValueError(f"refused {x}")


def test_free_cores_leaves_the_load_its_cores():
    assert workers.free_cores(2, load=0.0, cores=8) == 2
    assert workers.free_cores(3, load=5.2, cores=8) == 2
    assert workers.free_cores(3, load=7.5, cores=8) == 1
    # a full or overfull machine runs the calls in turn
    assert workers.free_cores(2, load=15.0, cores=8) == 1
    assert workers.free_cores(2, load=8.0, cores=8) == 1


def test_free_cores_refuses_a_garbled_load_or_count():
    for most, load, cores in [(0, 1.0, 8), (2, float("nan"), 8), (2, -1.0, 8), (2, 1.0, 0)]:
        with pytest.raises(ValueError):
            workers.free_cores(most, load=load, cores=cores)


@pytest.mark.parametrize("count", [1, 3])
def test_side_by_side_returns_each_result_under_its_name(count):
    found = workers.side_by_side({"b": (square, 3), "a": (square, 4), "c": (square, -2)}, workers=count)
    assert found == {"b": 9, "a": 16, "c": 4}
    assert list(found) == ["b", "a", "c"]


@pytest.mark.parametrize("count", [1, 2])
def test_side_by_side_fails_when_one_call_fails(count):
    with pytest.raises(ValueError, match="refused 2"):
        workers.side_by_side({"a": (square, 1), "b": (refuse, 2)}, workers=count)


def test_machine_load_reads_the_average_and_the_runnable_count(monkeypatch, tmp_path):
    real = workers.Path

    def fake(text):
        path = tmp_path / "loadavg"
        path.write_text(text)
        monkeypatch.setattr(workers, "Path", lambda name: path if name == "/proc/loadavg" else real(name))

    fake("0.50 0.40 0.30 7/300 1234\n")
    assert workers.machine_load() == 6.0
    fake("9.25 8.00 7.00 2/300 1234\n")
    assert workers.machine_load() == 9.25
    fake("garbled\n")
    with pytest.raises(ValueError):
        workers.machine_load()
    monkeypatch.undo()
    assert 1 <= workers.free_cores(2) <= 2
