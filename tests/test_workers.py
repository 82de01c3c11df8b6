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
