import numpy as np
import pytest

from benga.wrdata import WrdataError, read, write

AC_TEXT = """\
 frequency       hh              hh              hl              hl
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000e+00  -1.0e-03
 2.00000000e+03  9.99842100e-01 -1.25656000e-02  1.00000e+00  -2.0e-03
"""


def put(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# FORMAT

def test_complex_pairs(tmp_path):
    scale, vectors = read(put(tmp_path, AC_TEXT))
    assert vectors.scale_name == "frequency"
    assert np.allclose(scale, [1e3, 2e3])
    assert np.iscomplexobj(vectors["hh"])
    assert vectors["hh"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert vectors["hl"][1] == pytest.approx(1.0 - 2.0e-3j)
    assert vectors.others() == ["hh", "hl"]


def test_real_columns_and_sweep_scale(tmp_path):
    text = (" v-sweep         v(out)          i(v1)          \n"
            "-1.00000000e-01 -1.00000000e-01  0.00000000e+00 \n"
            " 0.00000000e+00  0.00000000e+00  2.50000000e-05 \n")
    scale, vectors = read(put(tmp_path, text))
    assert vectors.scale_name == "v-sweep"
    assert np.array_equal(vectors["v-sweep"], scale)
    assert not np.iscomplexobj(vectors["i(v1)"])
    assert vectors["i(v1)"][1] == 2.5e-5


def test_round_trip(tmp_path):
    freq = np.logspace(3, 6, 7)
    h = 1 / (1 + 1j * freq / 1e5)
    write(tmp_path / "ac.txt", [("frequency", freq), ("hh", h), ("mag", np.abs(h))])
    scale, vectors = read(tmp_path / "ac.txt", ["hh", "mag"])
    assert np.allclose(scale, freq, rtol=1e-8)
    assert np.allclose(vectors["hh"], h, rtol=1e-8)
    assert np.allclose(vectors["mag"], np.abs(h), rtol=1e-8)


# FAULTS

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "vector names"),
    (" time v(a) v(b)\n 0.0 1.0\n", "2 values"),
    (" time v(a)\n 0.0 1.0 2.0\n", "3 values"),
    (" time v(a)\n 0.0 1.0\n 1.0 1,5\n", "not a number"),
    (" time v(a)\n 0.0 nan\n", "not a finite"),
    (" time v(a)\n 0.0 -inf\n", "not a finite"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "twice"),
    (" time v(a) v(a) v(a)\n 0 1 2 3\n", "spans 3"),
    (" time time v(a)\n 0 1 2\n", "scale"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        read(put(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        read(tmp_path / "absent.txt")


def test_missing_vector(tmp_path):
    with pytest.raises(WrdataError, match="no vector 'hx'"):
        read(put(tmp_path, AC_TEXT), ["hh", "hx"])
    _, vectors = read(put(tmp_path, AC_TEXT))
    with pytest.raises(WrdataError, match="found frequency, hh, hl"):
        vectors["onoise_spectrum"]


def test_binary_file(tmp_path):
    path = tmp_path / "data.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(WrdataError):
        read(path)
