import pytest

from column_readout import waveform


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_reads_named_vectors(tmp_path):
    path = write(tmp_path, " time v(a) iout\n 0 0 1e-6\n 1e-9 0.5 2e-6\n 2e-9 1 3e-6\n")
    data = waveform.read(path, ["iout"])
    assert data["iout"] == [1e-6, 2e-6, 3e-6]
    assert list(data)[0] == "time"


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "absent.dat")


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path, "time iout\n0 1\n1 2\n2 3\n")
    with pytest.raises(waveform.WaveformError, match="sample"):
        waveform.read(path, ["sample"])


@pytest.mark.parametrize("text", [
    "time iout\n0 1\n1 x\n2 3\n",
    "time iout\n0 1\n1\n2 3\n",
    "time iout\n0 1\n2 2\n1 3\n",
    "time iout\n0 1\n1 nan\n2 3\n",
    "time iout\n0 1\n",
    "time iout\n1 1\n1 2\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(waveform.WaveformError):
        waveform.read(write(tmp_path, text))


def test_a_time_printed_twice_keeps_its_last_point(tmp_path):
    data = waveform.read(write(tmp_path, "time iout\n0 1\n1 2\n1 3\n2 4\n"), ["iout"])
    assert data["time"] == [0.0, 1.0, 2.0]
    assert data["iout"] == [1.0, 3.0, 4.0]

