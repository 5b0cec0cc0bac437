# -----------------------------------------------------------------------------
# test_rawfile.py                      raw file reader on written and real files
# -----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from fujeta import rawfile
from fujeta.rawfile import RawFileError


# ---- writer in the ngspice layout -------------------------------------------

def _kind(name):
    if name in ("time", "frequency"):
        return name
    if name.lower().startswith("i("):
        return "current"
    return "voltage"


def write_raw(path, plots, binary=True):
    """Write plots, each (plotname, {name: values}) with the scale first, as ngspice does."""
    with open(path, "wb") as stream:
        for plotname, vectors in plots:
            names = list(vectors)
            table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
            header = ["Title: * test deck",
                      "Date: Thu Dec 25 04:31:55  2026",
                      f"Plotname: {plotname}",
                      "Flags: real",
                      f"No. Variables: {len(names)}",
                      f"No. Points: {table.shape[0]}",
                      "Variables:"]
            header += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
            header.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(header) + "\n").encode("ascii"))
            if binary:
                stream.write(table.astype("<f8").tobytes())
            else:
                for index, row in enumerate(table):
                    lines = [f" {index}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
                    stream.write(("\n".join(lines) + "\n\n").encode("ascii"))
    return path


TIME = np.linspace(0.0, 1e-6, 11)
WAVE = {"time": TIME, "V(OUT)": 3.3 - TIME * 1e6, "v(xdut.net1)": np.sin(TIME * 1e7)}


# ---- binary -----------------------------------------------------------------

def test_binary_values_and_names(tmp_path):
    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)])
    vectors = rawfile.read(path)
    assert np.array_equal(vectors["time"], TIME)
    assert np.array_equal(vectors["v(out)"], WAVE["V(OUT)"])
    assert np.array_equal(vectors["out"], WAVE["V(OUT)"])
    assert np.array_equal(vectors["xdut.net1"], WAVE["v(xdut.net1)"])
    assert vectors["OUT"] is vectors["out"]
    plain = rawfile.read(write_raw(tmp_path / "plain.raw",
                                   [("Transient Analysis", {"time": TIME, "outp": TIME})]))
    assert plain["v(outp)"] is plain["outp"]


def test_last_plot_unless_told(tmp_path):
    noise = {"frequency": np.logspace(3, 6, 4), "onoise_spectrum": np.full(4, 1e-8)}
    path = write_raw(tmp_path / "two.raw", [("Transient Analysis", WAVE),
                                            ("Noise Spectral Density Curves", noise)])
    assert np.array_equal(rawfile.read(path)["onoise_spectrum"], noise["onoise_spectrum"])
    assert np.array_equal(rawfile.read(path, plot=0)["out"], WAVE["V(OUT)"])
    assert "out" in rawfile.read(path, plot="transient")
    assert len(rawfile.read_plots(path)) == 2
    with pytest.raises(RawFileError, match="no plot named"):
        rawfile.read(path, plot="ac analysis")


def test_missing_vector_is_named(tmp_path):
    vectors = rawfile.read(write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)]))
    with pytest.raises(RawFileError, match="'outp'"):
        vectors["outp"]


def test_require_rejects_nan_and_short_vectors(tmp_path):
    bad = dict(WAVE, **{"V(OUT)": np.where(TIME > 5e-7, np.nan, 1.0)})
    vectors = rawfile.read(write_raw(tmp_path / "nan.raw", [("Transient Analysis", bad)]))
    with pytest.raises(RawFileError, match="non-finite"):
        rawfile.require(vectors, "out")
    with pytest.raises(RawFileError, match="12 needed"):
        rawfile.require(vectors, "time", 12)


# ---- failures ---------------------------------------------------------------

def test_truncated_binary_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)])
    content = path.read_bytes()
    path.write_bytes(content[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)
    path.write_bytes(content[:content.find(b"Variables:")])
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)], binary=False)
    content = path.read_bytes()
    path.write_bytes(content[:content.rfind(b"\t")])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


def test_empty_missing_and_garbled_files_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(empty)
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")

    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)])
    content = path.read_bytes()
    path.write_bytes(content.replace(b"No. Points: 11", b"No. Points: many"))
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(path)
    path.write_bytes(content.replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(RawFileError):
        rawfile.read(path)
    path.write_bytes(b"this is not a raw file\n" * 4)
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_cut_in_a_later_header_fails(tmp_path):
    noise = {"frequency": np.logspace(3, 6, 4), "onoise_spectrum": np.full(4, 1e-8)}
    path = write_raw(tmp_path / "two.raw", [("Transient Analysis", WAVE),
                                            ("Noise Spectral Density Curves", noise)])
    content = path.read_bytes()
    second = content.find(b"Title:", 1)
    for end in (second + 10, content.find(b"Variables:", second), len(content) - 1):
        path.write_bytes(content[:end])
        with pytest.raises(RawFileError, match="truncated"):
            rawfile.read(path)


def test_trailing_bytes_fail(tmp_path):
    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)])
    content = path.read_bytes()
    path.write_bytes(content + b"Title: * cut\n")
    with pytest.raises(RawFileError, match="after the last complete plot"):
        rawfile.read(path)
    path.write_bytes(content + b"\n\n")
    assert np.array_equal(rawfile.read(path)["out"], WAVE["V(OUT)"])


# ---- ASCII ------------------------------------------------------------------

def test_ascii_matches_binary(tmp_path):
    binary = rawfile.read(write_raw(tmp_path / "b.raw", [("Transient Analysis", WAVE)]))
    ascii_ = rawfile.read(write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)],
                                    binary=False))
    for name in ("time", "out", "xdut.net1"):
        assert np.allclose(ascii_[name], binary[name], rtol=1e-14, atol=1e-300)


def test_extra_ascii_point_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", [("Transient Analysis", WAVE)], binary=False)
    path.write_bytes(path.read_bytes() + b" 11\t1.1e-06\n\t2.2\n\t0.5\n\n")
    with pytest.raises(RawFileError, match="44 expected"):
        rawfile.read(path)


# ---- real ngspice output ----------------------------------------------------

RC_DECK = """* rc charge
V1 in 0 1
R1 in out 1k
C1 out 0 1n ic=0
.control
set num_threads=1
tran 10n 5u uic
write rc_binary.raw v(out)
set filetype=ascii
write rc_ascii.raw v(out)
.endc
.end
"""


def test_ngspice_rc_charge(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = rawfile.read(tmp_path / "rc_binary.raw")
    ascii_ = rawfile.read(tmp_path / "rc_ascii.raw")
    time = rawfile.require(binary, "time", 100)
    expected = 1.0 - np.exp(-time / 1e-6)
    assert time[-1] == pytest.approx(5e-6)
    assert np.max(np.abs(binary["out"] - expected)) < 1e-4
    assert np.allclose(ascii_["v(out)"], binary["v(out)"], rtol=1e-12, atol=1e-15)


RC_AC_DECK = """* rc low pass
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
ac dec 10 1k 10meg
write rc_ac.raw v(out)
noise v(out) V1 dec 10 1k 10meg
setplot previous
set appendwrite
write rc_ac.raw onoise_spectrum
.endc
.end
"""


def test_ngspice_rc_ac_and_noise(tmp_path):
    (tmp_path / "rc_ac.sp").write_text(RC_AC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc_ac.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr

    ac, noise = rawfile.read_plots(tmp_path / "rc_ac.raw")
    assert (ac.name, ac.flags, noise.name) == ("AC Analysis", "complex",
                                               "Noise Spectral Density Curves")
    frequency = rawfile.require(ac.vectors, "frequency", 41)
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e-6)
    assert np.max(np.abs(ac.vectors["out"] - expected)) < 1e-6
    with pytest.raises(RawFileError, match="complex"):
        rawfile.require(ac.vectors, "out")

    # Thermal noise of 1 kohm at 27 C, shaped by the same pole
    density = rawfile.require(noise.vectors, "onoise_spectrum", 41)
    floor = np.sqrt(4.0 * 1.380649e-23 * 300.15 * 1e3)
    assert np.allclose(density, floor * np.abs(expected), rtol=1e-3)
