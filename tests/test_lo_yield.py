import pytest

from micobal import lo_yield


def write_sample(folder, number, rejection, code=7, search=1.5, running=0.5, extra=""):
    run = folder / "spec" / "lo_feedthrough" / f"slow_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"rejection_db = {rejection}\ncode = {code}\nimbalance_ua = {search}\n"
        f"imbalance_lo_running_ua = {running}\n{extra}")


@pytest.mark.parametrize("order", [[29.5, 34.0, 31.0, 40.0], [40.0, 31.0, 34.0, 29.5]])
def test_shares_and_worst_in_either_order(tmp_path, order):
    for number, rejection in enumerate(order, start=1):
        write_sample(tmp_path, number, rejection)
    samples = lo_yield.read_runs(tmp_path)
    summary = lo_yield.summarise(samples, expected=4)
    assert summary["worst_db"] == 29.5
    assert samples[summary["worst_sample"]]["rejection_db"] == 29.5
    assert summary["under_limit"] == 1
    assert summary["under_margin"] == 2
    assert summary["median_db"] == pytest.approx(32.5)
    assert sum(summary["histogram"].values()) == 4


def test_histogram_bins_are_two_db_wide(tmp_path):
    for number, rejection in enumerate([30.1, 31.9, 32.0, 35.0], start=1):
        write_sample(tmp_path, number, rejection)
    summary = lo_yield.summarise(lo_yield.read_runs(tmp_path))
    assert summary["histogram"] == {30.0: 2, 32.0: 1, 34.0: 1}


def test_record_lists_each_sample_with_its_code(tmp_path):
    write_sample(tmp_path, 1, 36.0, code=8)
    write_sample(tmp_path, 2, 31.0, code=5)
    samples = lo_yield.read_runs(tmp_path)
    text = lo_yield.record(samples, lo_yield.summarise(samples), "LO yield")
    assert "| 1 | 1000 |" in text and "| 2 | 0101 |" in text
    assert "Under 30 dB: 0 of 2" in text and "Under 33 dB: 1 of 2" in text


def test_a_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 1, 36.0)
    write_sample(tmp_path, 3, 35.0)
    with pytest.raises(lo_yield.YieldError):
        lo_yield.summarise(lo_yield.read_runs(tmp_path), expected=3)


def test_a_sample_without_its_rejection_fails(tmp_path):
    run = tmp_path / "spec" / "lo_feedthrough" / "slow_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("code = 7\nimbalance_ua = 1\nimbalance_lo_running_ua = 1\n")
    with pytest.raises(lo_yield.YieldError):
        lo_yield.read_runs(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, 36.0, extra="rejection_db = nan-ish\n")
    with pytest.raises(lo_yield.YieldError):
        lo_yield.read_runs(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(lo_yield.YieldError):
        lo_yield.read_runs(tmp_path)


def test_a_stopped_run_leaves_out_its_empty_samples_only_when_asked(tmp_path):
    write_sample(tmp_path, 1, 36.0)
    run = tmp_path / "spec" / "lo_feedthrough" / "slow_sample_2"
    run.mkdir(parents=True)
    (run / "command.log").write_text("")
    with pytest.raises(lo_yield.YieldError):
        lo_yield.read_runs(tmp_path)
    stopped = []
    samples = lo_yield.read_runs(tmp_path, stopped)
    assert list(samples) == [1] and stopped == [2]
    text = lo_yield.record(samples, lo_yield.summarise(samples), "LO yield", stopped)
    assert "Not run: 1 samples" in text


def test_a_stopped_run_still_fails_on_an_error(tmp_path):
    run = tmp_path / "spec" / "lo_feedthrough" / "slow_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("error: ngspice failed during 'op'\n")
    with pytest.raises(lo_yield.YieldError):
        lo_yield.read_runs(tmp_path, [])


def test_two_runs_make_one_record_and_a_sample_in_both_fails(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write_sample(first, 1, 36.0)
    write_sample(second, 10001, 31.0)
    output = tmp_path / "record.md"
    assert lo_yield.main([str(first), str(second), str(output), "--samples", "2", "--title", "LO yield"]) == 0
    assert "Samples: 2." in output.read_text() and "| 10001 |" in output.read_text()
    write_sample(second, 1, 35.0)
    assert lo_yield.main([str(first), str(second), str(output), "--samples", "3", "--title", "LO yield"]) == 1
