"""The raw-file reader on files that ngspice 45 writes (tests/cases/raw_formats.sp), and
on copies of them cut, garbled or poisoned with a NaN: those must fail, whole."""

from __future__ import annotations

import numpy as np
import pytest

from pomna.raw import Plot, RawError, read_plot, read_raw

R_SRC, R_IN, R1, C1 = 50.0, 50.0, 1e3, 159.155e-15


@pytest.fixture(scope="module")
def run(deck_run):
    return deck_run("raw_formats.sp")


def _vport_expected(freq):
    """Port voltage of raw_formats.sp for a 1 V source: R_IN || (R1 + 1/jwC1) against R_SRC."""
    z_branch = R1 + 1.0 / (2j * np.pi * freq * C1)
    z = 1.0 / (1.0 / R_IN + 1.0 / z_branch)
    return z / (R_SRC + z)


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_ascii.raw"])
def test_complex_plot_known_answer(run, name):
    plots = read_raw(run / name)
    assert len(plots) == 1
    p = plots[0]
    assert p.name == "AC Analysis" and p.flags == ("complex",)
    assert list(p.vectors) == ["frequency", "v(vport)", "v(mid)"]
    assert all(np.iscomplexobj(v) and v.shape == (19,) for v in p.vectors.values())
    freq = np.real(p.scale)
    np.testing.assert_allclose(freq, np.linspace(3.1e9, 4.9e9, 19), rtol=1e-12)
    np.testing.assert_allclose(p.vec("vport"), _vport_expected(freq), rtol=1e-5)
    assert np.all(np.imag(p.vec("mid")) < 0.0)   # a lowpass lags: the imaginary part is read


def test_binary_and_ascii_agree(run):
    for kind in ("ac", "tran"):
        b, a = read_raw(run / f"{kind}_bin.raw")[0], read_raw(run / f"{kind}_ascii.raw")[0]
        assert list(b.vectors) == list(a.vectors)
        for name in b.vectors:
            np.testing.assert_allclose(a.vectors[name], b.vectors[name], rtol=1e-13, atol=1e-300)


def test_real_plot(run):
    p = read_plot(run / "tran_bin.raw", "Transient Analysis")
    assert p.flags == ("real",)
    assert list(p.vectors)[0] == "time"
    t = p.vec("time")
    assert t.dtype == np.float64 and t[0] == 0.0 and abs(t[-1] - 2e-9) < 1e-18
    assert np.all(np.diff(t) > 0.0)


def test_operating_point_and_let_vector(run):
    p = read_plot(run / "op.raw", "Operating Point")
    # ngspice writes `let iref = -i(vsrc)` as i(iref); vec() finds it as iref.
    assert "i(iref)" in p.vectors
    np.testing.assert_allclose(p.vec("iref"), [1.0 / (R_SRC + R_IN)], rtol=1e-9)


def test_two_plots_in_one_file(run):
    plots = read_raw(run / "two.raw")
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].vec("frequency").shape == (19,)
    assert np.isrealobj(plots[1].vec("time"))
    np.testing.assert_allclose(plots[1].vec("port"), read_raw(run / "tran_bin.raw")[0].vec("port"))
    with pytest.raises(RawError, match="expected one plot"):
        read_plot(run / "two.raw", "Operating Point")


def test_vector_lookup():
    p = Plot("t", "AC Analysis", ("real",), {"frequency": np.ones(2), "v(vsrc)": np.ones(2)})
    assert p.vec("VSRC") is p.vectors["v(vsrc)"]
    with pytest.raises(RawError, match="no vector 'vport'"):
        p.vec("vport")
    p.vectors["vsrc"] = np.zeros(2)
    with pytest.raises(RawError, match="ambiguous"):
        p.vec("vsrc")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "nothing.raw")


def _copy(run, name, tmp_path, edit) -> object:
    data = (run / name).read_bytes()
    out = tmp_path / name
    out.write_bytes(edit(data))
    return out


@pytest.mark.parametrize("name", ["ac_bin.raw", "tran_bin.raw"])
@pytest.mark.parametrize("cut", [1, 8, 16, 1000])
def test_truncated_binary(run, tmp_path, name, cut):
    path = _copy(run, name, tmp_path, lambda d: d[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def _drop_lines(data: bytes, n: int) -> bytes:
    return b"\n".join(data.rstrip(b"\n").split(b"\n")[:-n]) + b"\n"


@pytest.mark.parametrize("name", ["ac_ascii.raw", "tran_ascii.raw"])
@pytest.mark.parametrize("edit", [lambda d: _drop_lines(d, 1), lambda d: _drop_lines(d, 5),
                                  lambda d: d.rstrip(b"\n")[:-3]],
                         ids=["last-line", "five-lines", "cut-in-a-number"])
def test_truncated_ascii(run, tmp_path, name, edit):
    path = _copy(run, name, tmp_path, edit)
    with pytest.raises(RawError, match="truncated|bad ASCII"):
        read_raw(path)


GARBLE = {
    "points-not-a-number": (b"No. Points: 19", b"No. Points: nineteen"),
    "variables-not-a-number": (b"No. Variables: 3", b"No. Variables: 3x"),
    "no-points-line": (b"No. Points: 19\n", b""),
    "no-variables-count": (b"No. Variables: 3\n", b""),
    "no-variables-line": (b"Variables:\n", b""),
    "no-binary-line": (b"Binary:\n", b""),
    "no-flags-line": (b"Flags: complex\n", b""),
    "bad-flag": (b"Flags: complex", b"Flags: complex stepped"),
    "unknown-line": (b"Plotname:", b"Plotnom:"),
}


@pytest.mark.parametrize("what", sorted(GARBLE))
def test_garbled_header(run, tmp_path, what):
    old, new = GARBLE[what]
    path = _copy(run, "ac_bin.raw", tmp_path, lambda d: d.replace(old, new, 1))
    assert path.read_bytes() != (run / "ac_bin.raw").read_bytes()
    with pytest.raises(RawError, match="garbled|unsupported|truncated"):
        read_raw(path)


def test_garbled_ascii_values_line(run, tmp_path):
    path = _copy(run, "ac_ascii.raw", tmp_path, lambda d: d.replace(b"Values:\n", b"Valeurs:\n"))
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


def test_trailing_bytes_fail(run, tmp_path):
    path = _copy(run, "ac_bin.raw", tmp_path, lambda d: d + b"\x00\x01junk")
    with pytest.raises(RawError):
        read_raw(path)


def test_nan_binary(run, tmp_path):
    def poison(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        at = start + 8 * 2 * 7          # the real part of the 8th value
        return data[:at] + np.array([np.nan]).astype("<f8").tobytes() + data[at + 8:]
    path = _copy(run, "ac_bin.raw", tmp_path, poison)
    with pytest.raises(RawError, match="NaN"):
        read_raw(path)


def test_nan_ascii(run, tmp_path):
    def poison(data):
        lines = data.split(b"\n")
        i = lines.index(b"Values:") + 5             # a value line of point 1
        head, _, _ = lines[i].rpartition(b"\t")
        lines[i] = head + b"\tnan"
        return b"\n".join(lines)
    path = _copy(run, "tran_ascii.raw", tmp_path, poison)
    with pytest.raises(RawError, match="NaN"):
        read_raw(path)


def test_names_with_spaces_split_on_tabs(tmp_path):
    """ngspice writes the kit resistor's noise sources as "nr1_body thermal noise": the
    header's fields are tab-separated, so the name keeps its spaces and the type stays
    the third field. The file is written here in ngspice's binary layout."""
    names = ["frequency", "onoise_spectrum", "onoise_n.xr.nr1_body thermal noise"]
    header = ("Title: spaces\nDate: today\nPlotname: Noise Spectral Density Curves\n"
              "Flags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
              + "".join(f"\t{i}\t{n}\tvoltage-density\n" for i, n in enumerate(names))
              + "Binary:\n")
    values = np.array([[1e9, 2e-9, 1e-9], [2e9, 3e-9, 1.5e-9]], dtype="<f8")
    path = tmp_path / "spaces.raw"
    path.write_bytes(header.encode() + values.tobytes())
    p = read_plot(path, "Noise Spectral Density Curves")
    assert list(p.vectors) == names
    np.testing.assert_allclose(p.vectors[names[2]], [1e-9, 1.5e-9])
    # the same header cut one field short is garbled, and fails
    bad = tmp_path / "bad.raw"
    bad.write_bytes(header.replace("\t2\tonoise_n.xr.nr1_body thermal noise\tvoltage-density",
                                   "\t2\tonoise_n.xr.nr1_body thermal noise").encode()
                    + values.tobytes())
    with pytest.raises(RawError):
        read_plot(bad, "Noise Spectral Density Curves")
