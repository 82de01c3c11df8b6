import pytest

from sim import spice


def write(tmp_path, text):
    path = tmp_path / "out.dat"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(lo) i(vdd)\n 0 0.1 -2e-4\n 1e-9 1.7 -3e-4\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(lo)", "i(vdd)"]
    assert data["v(lo)"][1] == pytest.approx(1.7)
    assert data["i(vdd)"][0] == pytest.approx(-2e-4)


@pytest.mark.parametrize("text", [
    "",
    "time\n0\n1\n",
    " time v(lo)\n 0 0.1\n 1e-9\n",
    " time v(lo)\n 0 0.1\n 1e-9 x\n",
    " time v(lo)\n 0 0.1\n",
])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.dat")


def test_figure_refuses_nan(capsys):
    spice.figure("duty_pct", 50.2)
    assert capsys.readouterr().out == "duty_pct = 50.2\n"
    with pytest.raises(spice.SimulationError):
        spice.figure("duty_pct", float("nan"))
