import math

import pytest

from micobal import noise


def test_noiseless_mixer_gives_zero_db():
    s_src = 1e-22
    assert noise.nf_dsb_db(s_src, s_src, 1e-30, 400.0) == pytest.approx(0.0, abs=1e-6)


def test_doubled_tail_noise_gives_three_db():
    s_src = 1e-22
    assert noise.nf_dsb_db(s_src, 2 * s_src, 1e-40, 400.0) == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_load_noise_is_referred_through_both_sidebands():
    # the load adds as much as the source once 2 (2/pi)^2 S_src R^2 equals S_load
    s_src, load = 1e-22, 400.0
    s_load = 2 * (2 / math.pi) ** 2 * s_src * load ** 2
    assert noise.nf_dsb_db(s_src, s_src, s_load, load) == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_total_below_source_part_is_refused():
    with pytest.raises(ValueError):
        noise.nf_dsb_db(2e-22, 1e-22, 1e-18, 400.0)
