import math

import pytest

from micobal.mismatch import SummaryError, read_runs, summarise


def write_run(folder, number, untrimmed, code, residual, agrees=1):
    run = folder / "spec" / "trim_search" / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"untrimmed_ua = {untrimmed}\ncode = {code}\ntrue_code = {code}\nsense_agrees = {agrees}\n"
        f"residual_abs_ua = {residual}\n")


def test_known_spread_codes_and_worst(tmp_path):
    write_run(tmp_path, 1, -10.0, 0, 7.5, agrees=0)
    write_run(tmp_path, 2, 10.0, 9, 1.0)
    write_run(tmp_path, 3, 30.0, 15, 2.0)
    summary = summarise(read_runs(tmp_path))
    assert summary["samples"] == 3
    assert summary["untrimmed_mean_ua"] == pytest.approx(10.0)
    assert summary["untrimmed_sigma_ua"] == pytest.approx(20.0)
    assert summary["codes"][0] == 1 and summary["codes"][9] == 1 and summary["codes"][15] == 1
    assert summary["at_range_end"] == 2
    assert summary["residual_over_limit"] == 1
    assert summary["residual_worst_ua"] == 7.5
    assert summary["sense_disagrees"] == 1


@pytest.mark.parametrize("order", [(1.0, 9.0), (9.0, 1.0)])
def test_worst_residual_in_both_orders(tmp_path, order):
    for number, residual in enumerate(order, start=1):
        write_run(tmp_path, number, 0.0, 8, residual)
    summary = summarise(read_runs(tmp_path))
    assert summary["residual_worst_ua"] == 9.0
    assert math.isclose(summary["untrimmed_sigma_ua"], 0.0)


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "trim_search" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("untrimmed_ua = 3\ncode = 8\n")
    with pytest.raises(SummaryError):
        read_runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, 1, "1.0", 8, 1.0)
    (tmp_path / "spec" / "trim_search" / "tt_sample_1" / "command.log").write_text(
        "untrimmed_ua = 1.0x\ncode = 8\nsense_agrees = 1\nresidual_abs_ua = 1\n")
    with pytest.raises(SummaryError):
        read_runs(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "trim_search" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(SummaryError):
        read_runs(tmp_path)
