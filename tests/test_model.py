import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, ROOT, load_case
from micobal import behaviour, fit, model, raw

OSDI = ROOT / "build" / "model" / "micobal.osdi"


# fits from synthetic curves

def test_tank_fit_recovers_centre_and_q():
    case = load_case("model_fits.toml", "tank")
    frequency = np.array(case["frequencies_hz"])
    response = fit.tank_response(frequency, case["peak"], case["centre_hz"], case["q"])
    peak, centre, q = fit.fit_tank(frequency, response * np.exp(-1j * frequency / 1e9))
    assert peak == pytest.approx(case["peak"], rel=1e-3)
    assert centre == pytest.approx(case["centre_hz"], rel=1e-4)
    assert q == pytest.approx(case["q"], rel=1e-3)


def test_tank_fit_refuses_a_response_no_tank_gives():
    frequency = np.array(load_case("model_fits.toml", "tank")["frequencies_hz"])
    with pytest.raises(fit.FitError):
        fit.fit_tank(frequency, np.where(np.arange(len(frequency)) % 2, 1.0, 3.0))


def test_steering_fit_recovers_v_sw():
    case = load_case("model_fits.toml", "steering")
    volts = np.array(case["volts"])
    share = np.tanh(volts / case["v_sw"])
    assert fit.fit_steering(volts, share) == pytest.approx(case["v_sw"], rel=1e-4)


def test_steering_fit_refuses_a_swapped_sign():
    case = load_case("model_fits.toml", "steering")
    volts = np.array(case["volts"])
    with pytest.raises(fit.FitError):
        fit.fit_steering(volts, -np.tanh(volts / case["v_sw"]))


def test_steering_share_from_the_two_switches():
    assert fit.steering([3.0, 1.0], [1.0, 3.0]) == pytest.approx([0.5, -0.5])
    with pytest.raises(fit.FitError):
        fit.steering([0.0], [0.0])


def fundamental_gain(case, amplitude):
    """Gain of y = g (x - a3 x^3) at the fundamental, worked from a sampled sine."""
    theta = 2 * math.pi * np.arange(4096) / 4096
    x = amplitude * np.sin(theta)
    y = case["gain"] * (x - case["a3"] * x ** 3)
    return 2 * np.mean(y * np.sin(theta)) / amplitude


@pytest.mark.parametrize("name", ["third_order", "third_order_expanding"])
def test_third_order_from_two_levels_in_both_orders(name):
    case = load_case("model_fits.toml", name)
    low = (case["low_amplitude"], fundamental_gain(case, case["low_amplitude"]))
    high = (case["high_amplitude"], fundamental_gain(case, case["high_amplitude"]))
    assert fit.third_order(low, high) == pytest.approx(case["a3"], rel=1e-6)
    assert fit.third_order(high, low) == pytest.approx(case["a3"], rel=1e-6)


def test_third_order_refuses_one_level_twice():
    case = load_case("model_fits.toml", "third_order")
    level = (case["low_amplitude"], fundamental_gain(case, case["low_amplitude"]))
    with pytest.raises(fit.FitError):
        fit.third_order(level, level)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_supply_coupling_recovers_k_s_with_its_sign(sign):
    case = load_case("model_fits.toml", "supply")
    vdda = complex(*case["vdda_ratio"])
    # the model adds k_s v_s to I(TB) alone, so I(TA) - I(TB) moves by -k_s v_s
    tails = -sign * case["k_s"] * vdda
    assert fit.supply_coupling(tails, vdda) == pytest.approx(sign * case["k_s"], rel=1e-9)


def test_low_pass_capacitance_from_its_gain():
    case = load_case("model_fits.toml", "low_pass")
    omega_rc = 2 * math.pi * case["frequency_hz"] * case["resistance"] * case["capacitance"]
    gain = 1 / complex(1, omega_rc)
    assert fit.low_pass_capacitance(gain, case["resistance"], case["frequency_hz"]) == pytest.approx(
        case["capacitance"], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.low_pass_capacitance(1.2, case["resistance"], case["frequency_hz"])


def test_trim_step_from_a_table():
    case = load_case("model_fits.toml", "trim")
    table = {code: case["untrimmed"] - case["lsb"] * code for code in range(16)}
    assert fit.trim_line(table) == pytest.approx(case["lsb"], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.trim_line({code: -value for code, value in table.items()})


def test_trim_nonlinearity_of_a_line_a_bent_step_and_reversed_bits():
    case = load_case("model_fits.toml", "trim")
    line = {code: case["untrimmed"] - case["lsb"] * code for code in range(16)}
    assert fit.trim_nonlinearity(line) == pytest.approx(0.0, abs=1e-9)
    bent = dict(line)
    bent[5] += case["lsb"]
    assert fit.trim_nonlinearity(bent) == pytest.approx(1.0, rel=1e-9)
    reversed_bits = {code: line[int(f"{code:04b}"[::-1], 2)] for code in range(16)}
    assert fit.trim_nonlinearity(reversed_bits) == pytest.approx(9.0, rel=1e-9)


def test_cycle_average_of_an_even_quantity():
    volts = np.linspace(0, 0.5, 501)
    # v^2 over peak sin(theta) averages to peak^2 / 2
    assert fit.cycle_average(volts, volts ** 2, 0.4).real == pytest.approx(0.08, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.cycle_average(volts, volts ** 2, 0.6)


# the fitted parameters from one recorded set of block runs

def recorded_runs():
    with open(CASES / "block_runs_tt.json") as handle:
        return model.revive(json.load(handle))


def tt_corner():
    return SimpleNamespace(name="tt", vdd=1.2, temp=27.0, res="typ")


def test_recorded_block_runs_give_their_parameters():
    runs = recorded_runs()
    parameters = model.parameters_from(tt_corner(), runs["free"], runs["steered"], runs["switching"])
    expected = load_case("block_runs_tt.toml", "parameters")
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3, abs=1e-12), name


def test_garbled_block_run_fails_clearly():
    runs = recorded_runs()
    runs["steered"]["sweep"]["admittance"][3] = complex(float("nan"), 0.0)
    with pytest.raises(fit.FitError, match="not finite"):
        model.parameters_from(tt_corner(), runs["free"], runs["steered"], runs["switching"])


def test_missing_block_run_fails_clearly():
    runs = recorded_runs()
    del runs["free"]["lo"]
    with pytest.raises(KeyError, match="lo"):
        model.parameters_from(tt_corner(), runs["free"], runs["steered"], runs["switching"])


def test_missing_raw_file_of_a_block_run_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="no raw file"):
        raw.read(tmp_path / "ac_lna.raw")


# the compiled model against its own equations

def gain_by_hand(p, lo_peak=0.6, source_ohm=50.0, load_farad=0.5e-12):
    """Conversion gain that the model's equations give, from the available RF voltage to the IF."""
    rf, lo, intermediate = 2.4e9, 2.1e9, 300e6
    input_share = p["r_in"] / (p["r_in"] + source_ohm)
    detune = p["q_tank"] * (rf / p["f_tank"] - p["f_tank"] / rf)
    v_x = input_share * p["gm_lna"] * p["r_tank"] / math.sqrt(1 + detune ** 2)
    pin = abs(1 / (1 + source_ohm * complex(1 / p["r_lo"], 2 * math.pi * lo * p["c_lo"])))
    peak = p["k_lo"] * 2 * lo_peak * pin / p["v_sw"]
    theta = 2 * math.pi * np.arange(8192) / 8192
    switching = 2 * np.mean(np.tanh(peak * np.sin(theta)) * np.sin(theta))
    load = abs(1 / complex(1 / p["r_load"], 2 * math.pi * intermediate * (p["c_if"] + load_farad)))
    output = v_x * p["g_rf"] * 0.5 * switching * load
    return 20 * math.log10(2 * output)


def test_compiled_model_gives_the_gain_of_its_equations(tmp_path):
    assert OSDI.is_file(), "build the model first (make model)"
    parameters = load_case("model_parameters.toml", "parameters")
    measured = behaviour.gain_db(tmp_path, parameters, 1.2, 27.0, osdi=OSDI)
    assert measured == pytest.approx(gain_by_hand(parameters), abs=0.05)


def test_compiled_model_gives_the_intermodulation_of_its_third_order_term(tmp_path):
    parameters = dict(load_case("model_parameters.toml", "parameters"))
    linearity = load_case("model_parameters.toml", "linearity")
    parameters["a3"] = linearity["a3"]
    wanted, third = behaviour.two_tone(tmp_path, parameters, 1.2, 27.0, linearity["two_tone_dbm"], osdi=OSDI)

    # A third-order term a3 with tones A1 at 2.40 GHz and A2 at 2.45 GHz gives a3 (3/4) A1^2 A2
    # at 2.35 GHz, while the 2.40 GHz tone falls to A1 - a3 ((3/4) A1^3 + (3/2) A1 A2^2). The
    # model's tanh adds a fifth-order term, which at -55 dBm moves the ratio by about 0.01 dB.
    p = parameters
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (linearity["two_tone_dbm"] / 10))

    def v_x(frequency):
        detune = p["q_tank"] * (frequency / p["f_tank"] - p["f_tank"] / frequency)
        return emf * p["r_in"] / (p["r_in"] + 50) * p["gm_lna"] * p["r_tank"] / math.sqrt(1 + detune ** 2)

    def load(frequency):
        return abs(1 / complex(1 / p["r_load"], 2 * math.pi * frequency * (p["c_if"] + 0.5e-12)))

    first, second = v_x(2.40e9), v_x(2.45e9)
    fundamental = first - p["a3"] * (0.75 * first ** 3 + 1.5 * first * second ** 2)
    product = 0.75 * p["a3"] * first ** 2 * second
    expected_db = 20 * math.log10(fundamental * load(300e6) / (product * load(250e6)))
    assert 20 * math.log10(wanted / third) == pytest.approx(expected_db, abs=0.1)
