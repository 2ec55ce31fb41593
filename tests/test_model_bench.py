import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from waveform import WaveformError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ENABLE = model_bench.ENABLE_S


def regular(start_ns, period_ns, count):
    return [ENABLE + (start_ns + k * period_ns) * 1e-9 for k in range(count)]


def chain_runs(free_ns=10.0, step_ns=10.1, check_ns=10.2, count=12):
    """count_clk edges from 5 ns after the enable, and tap rises 0.3 ns ahead of them."""
    stop = ENABLE + 200e-9
    return {mv: (regular(5.0, period, count), stop, regular(4.7, period, count))
            for mv, period in ((0, free_ns), (10, step_ns), (20, check_ns))}


def test_frequency_counts_edges_over_the_window():
    assert model_bench.frequency(regular(0.0, 10.0, 5)) == pytest.approx(100e6)


def test_frequency_needs_three_edges():
    with pytest.raises(model_bench.BenchError):
        model_bench.frequency(regular(0.0, 10.0, 2))


def test_parameters_slower_step_is_a_positive_sensitivity():
    parameters = model_bench.ring_parameters(chain_runs(step_ns=10.1))
    assert parameters["mhz"] == pytest.approx(100.0)
    assert parameters["start_ns"] == pytest.approx(5.0)
    assert parameters["percent_per_mv"] == pytest.approx(100 * (1 - 10 / 10.1) / 10)


def test_parameters_faster_step_is_a_negative_sensitivity():
    parameters = model_bench.ring_parameters(chain_runs(step_ns=9.9))
    assert parameters["percent_per_mv"] == pytest.approx(100 * (1 - 10 / 9.9) / 10)
    assert parameters["percent_per_mv"] < 0


def test_parameters_need_a_count_clk_edge():
    runs = chain_runs()
    runs[0] = ([], runs[0][1], runs[0][2])
    with pytest.raises(model_bench.BenchError):
        model_bench.ring_parameters(runs)


def test_matching_model_has_no_error():
    runs = chain_runs()
    figures = model_bench.compare("alln", runs, {0: runs[0][0], 20: runs[20][0]})
    assert figures["freq_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["shift_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_edges"] == figures["transistor_edges"] == 12


def test_model_with_twice_the_edges_fails_the_limit():
    runs = chain_runs()
    doubled = regular(5.0, 5.1, 24)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 5.0, 24), 20: doubled})
    assert figures["freq_error_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["model_edges"] == 24


def test_reversed_trap_term_fails_the_shift_row():
    runs = chain_runs(check_ns=10.2)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 10.0, 12), 20: regular(5.0, 9.8, 12)})
    assert figures["shift_error_pct"] == pytest.approx(200.0, rel=0.05)
    assert figures["freq_error_pct"] < 5


def test_edges_past_the_transistor_run_are_not_counted():
    runs = chain_runs()
    longer = regular(5.0, 10.2, 40)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 10.0, 40), 20: longer})
    assert figures["model_edges"] == len([t for t in longer if t <= runs[0][1]])


def test_no_shift_in_the_transistors_fails():
    runs = chain_runs(check_ns=10.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.compare("alln", runs, {0: runs[0][0], 20: runs[0][0]})


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        model_bench.edges_after_enable(tmp_path / "absent.dat")


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        model_bench.edges_after_enable(os.path.join(CASES, "garbled.dat"))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
