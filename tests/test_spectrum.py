import pytest

from conftest import load_case, synthesize
from micobal import spectrum


def test_single_tone_amplitude():
    case = load_case("tones.toml", "single")
    time, signal = synthesize(case)
    amplitude = spectrum.tone(time, signal, 300e6)
    assert amplitude == pytest.approx(0.0123, rel=0.01)


@pytest.mark.parametrize("name", ["two_tones_if_larger", "two_tones_lo_larger"])
def test_two_unequal_tones_each_at_its_own_frequency(name):
    case = load_case("tones.toml", name)
    time, signal = synthesize(case)
    for tone in case["tones"]:
        measured = spectrum.tone(time, signal, tone["frequency_hz"])
        assert measured == pytest.approx(tone["amplitude"], rel=0.02)


def test_decaying_tone_gives_no_value():
    time, signal = synthesize(load_case("tones.toml", "decaying"))
    with pytest.raises(spectrum.NoValue):
        spectrum.tone(time, signal, 300e6)


def test_record_shorter_than_two_windows_gives_no_value():
    time, signal = synthesize(load_case("tones.toml", "short"))
    with pytest.raises(spectrum.NoValue):
        spectrum.tone(time, signal, 300e6)


def test_frequency_off_the_window_grid_is_refused():
    time, signal = synthesize(load_case("tones.toml", "single"))
    with pytest.raises(ValueError):
        spectrum.tone(time, signal, 1.0e9)


def test_available_power_to_emf():
    # -40 dBm available from 50 ohm: 0.1 uW, EMF peak 2 sqrt(2 * 50 * 0.1 uW)
    assert spectrum.dbm_to_emf(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
