import pytest

from conftest import load_case
from micobal import trim

TABLES = ["falling", "rising_with_close_pair", "low_end"]


@pytest.mark.parametrize("name", TABLES)
def test_choose_code(name):
    case = load_case("trim_tables.toml", name)
    table = dict(enumerate(case["imbalance_ua"]))
    assert trim.choose_code(table) == case["answer"]


@pytest.mark.parametrize("name", TABLES)
def test_choose_code_with_codes_in_reverse_order(name):
    case = load_case("trim_tables.toml", name)
    table = dict(reversed(list(enumerate(case["imbalance_ua"]))))
    assert trim.choose_code(table) == case["answer"]


def test_range_ends_are_flagged():
    assert trim.at_range_end(0) and trim.at_range_end(15)
    assert not trim.at_range_end(8)


def test_code_bits_msb_first():
    assert trim.code_bits(8) == [1, 0, 0, 0]
    assert trim.code_bits(5) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        trim.code_bits(16)


def test_empty_table_is_refused():
    with pytest.raises(ValueError):
        trim.choose_code({})


def straight_table(step_ua, offset_ua=40.0):
    return {code: offset_ua - step_ua * code for code in trim.CODES}


def test_lsb_of_a_straight_table():
    assert trim.lsb(straight_table(8.0)) == pytest.approx(8.0)


def test_step_errors_find_a_wide_midscale_step():
    # code 1000 lands 0.3 LSB further than the line, so 0111 to 1000 is 1.3 LSB
    table = straight_table(8.0)
    for code in range(8, 16):
        table[code] -= 2.4
    errors = trim.step_errors(table)
    mean = trim.lsb(table)
    assert errors[7] == pytest.approx((8.0 + 2.4) / mean - 1.0)
    assert max(errors, key=lambda code: abs(errors[code])) == 7
    assert errors[7] > 0.25


def test_step_errors_do_not_depend_on_the_order_of_the_table():
    table = straight_table(8.0)
    table[3] += 1.0
    forward = trim.step_errors(table)
    backward = trim.step_errors(dict(reversed(list(table.items()))))
    assert forward == backward
    assert forward[2] < 0 < forward[3]


def test_a_table_that_rises_or_misses_a_code_fails():
    with pytest.raises(ValueError):
        trim.lsb(straight_table(-8.0))
    short = straight_table(8.0)
    del short[15]
    with pytest.raises(ValueError):
        trim.step_errors(short)
