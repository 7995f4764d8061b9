import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from micobal import raw, spectrum


@pytest.fixture(scope="module")
def tone_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tones")
    shutil.copy(CASES / "tone_deck.cir", folder)
    result = subprocess.run(["ngspice", "-b", "tone_deck.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["tone_binary.raw", "tone_ascii.raw"])
def test_ngspice_raw_tones(tone_files, name):
    vectors = raw.read(tone_files / name)
    time = raw.vector(vectors, "time")
    assert spectrum.tone(time, raw.vector(vectors, "v(a)"), 300e6) == pytest.approx(0.02, rel=0.01)
    assert spectrum.tone(time, raw.vector(vectors, "v(b)"), 2.1e9) == pytest.approx(0.005, rel=0.01)


def test_truncated_raw_fails(tone_files, tmp_path):
    data = (tone_files / "tone_binary.raw").read_bytes()
    broken = tmp_path / "truncated.raw"
    broken.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawFileError):
        raw.read(broken)


def test_garbled_header_fails(tone_files, tmp_path):
    data = (tone_files / "tone_binary.raw").read_bytes()
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(data.replace(b"No. Points:", b"No. Pxints:", 1))
    with pytest.raises(raw.RawFileError):
        raw.read(broken)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw")


def test_command_line_exits_non_zero_on_truncated_file(tone_files, tmp_path):
    data = (tone_files / "tone_ascii.raw").read_bytes()
    broken = tmp_path / "truncated_ascii.raw"
    broken.write_bytes(data[: len(data) // 2])
    result = subprocess.run(
        [sys.executable, "-m", "micobal", "tone", str(broken), "v(a)", "300e6"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "raw file" in result.stderr


def test_command_line_reads_a_tone(tone_files):
    result = subprocess.run(
        [sys.executable, "-m", "micobal", "tone", str(tone_files / "tone_binary.raw"), "v(a)", "300e6"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(0.02, rel=0.01)
