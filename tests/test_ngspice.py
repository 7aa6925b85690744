import pytest

from lavwideband import ngspice
from lavwideband.ngspice import NgspiceError

DIVIDER = "R1 a b 1k\nR2 b 0 3k\nV1 a 0 dc 0 ac 1\n"


def test_divider_by_hand(tmp_path):
    [(frequency, (top, middle))] = ngspice.ac(DIVIDER, ["v(a)", "v(b)"], "lin 1 1e6 1e6", tmp_path)
    assert frequency == pytest.approx(1e6)
    assert top == pytest.approx(1.0)
    assert middle == pytest.approx(0.75)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        ngspice.ac(DIVIDER, ["v(b)"], "lin 1 1e6 1e6", tmp_path)


def test_unknown_subcircuit(tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.ac(DIVIDER + "X1 b 0 nowhere\n", ["v(b)"], "lin 1 1e6 1e6", tmp_path)


def test_unknown_vector(tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.ac(DIVIDER, ["v(nonode)"], "lin 1 1e6 1e6", tmp_path)


def test_time_out(tmp_path):
    deck = "* endless\nR1 a 0 1k\nV1 a 0 sin(0 1 1e9)\n.control\ntran 1e-15 1\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="did not finish"):
        ngspice.run(deck, tmp_path, timeout=2)


def test_missing_data(tmp_path):
    with pytest.raises(NgspiceError, match="wrote no data"):
        ngspice.read_complex(tmp_path / "absent.txt", ["out0"])


@pytest.mark.parametrize("text", ["", "frequency out0 out0\n", "frequency out0 out0\n1e6 0.5\n",
                                  "frequency out0 out0\n1e6 0.5 x\n"])
def test_garbled_data(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(NgspiceError):
        ngspice.read_complex(path, ["out0"])
