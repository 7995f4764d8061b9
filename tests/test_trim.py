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
