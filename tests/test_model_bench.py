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


def test_common_frequencies_time_every_run_from_its_second_edge():
    (first, second), periods = model_bench.common_frequencies(
        [regular(0.0, 10.0, 6), regular(0.0, 12.5, 8)])
    assert periods == 4
    assert first == pytest.approx(100e6)
    assert second == pytest.approx(80e6)


def test_common_frequencies_even_count_for_toggle_edges():
    _, periods = model_bench.common_frequencies([regular(0.0, 10.0, 9)], even=True)
    assert periods == 6


def test_common_frequencies_need_two_periods_after_the_first():
    with pytest.raises(model_bench.BenchError):
        model_bench.common_frequencies([regular(0.0, 10.0, 8), regular(0.0, 10.0, 3)])


def toggle_edges(period_ns, count, first_extra_ns=0.5, rise_late_ns=0.042):
    """count_clk edges with a longer first period after the enable and rises later than falls."""
    return [ENABLE + (5.0 + k * period_ns + (first_extra_ns if k else 0.0)
                      + (rise_late_ns if k % 2 == 0 else 0.0)) * 1e-9 for k in range(count)]


def test_unequal_edge_counts_do_not_bias_the_shift():
    # 0 mV holds ten edges in the window and 20 mV only nine, as ring_alln at tt does
    free_ns, check_ns = 11.43, 11.43 / (1 - 0.008)
    stop = ENABLE + 110e-9
    runs = {0: (toggle_edges(free_ns, 10), stop, []), 20: (toggle_edges(check_ns, 9), stop, [])}
    model = {0: regular(5.0, free_ns, 10), 20: regular(5.0, check_ns, 9)}
    figures = model_bench.compare("alln", runs, model)
    assert figures["transistor_shift_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["shift_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["periods"] == 6


def test_unequal_rise_counts_do_not_bias_the_sensitivity():
    stop = ENABLE + 110e-9
    runs = {0: (toggle_edges(10.0, 11), stop, toggle_edges(10.0, 11, rise_late_ns=0)),
            10: ([], stop, toggle_edges(10.0 / (1 - 0.004), 10, rise_late_ns=0))}
    parameters = model_bench.ring_parameters(runs)
    assert parameters["percent_per_mv"] == pytest.approx(0.04, rel=1e-6)
    assert parameters["mhz"] == pytest.approx(100.0)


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
    assert figures["periods"] == 10


def test_model_with_twice_the_edges_fails_the_limit():
    runs = chain_runs()
    doubled = regular(5.0, 5.1, 24)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 5.0, 24), 20: doubled})
    assert figures["freq_error_pct"] == pytest.approx(100.0, rel=1e-6)


def test_reversed_trap_term_fails_the_shift_row():
    runs = chain_runs(check_ns=10.2)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 10.0, 12), 20: regular(5.0, 9.8, 12)})
    assert figures["shift_error_pct"] == pytest.approx(200.0, rel=0.05)
    assert figures["freq_error_pct"] < 5


def test_edges_past_the_transistor_run_are_not_counted():
    runs = chain_runs()
    runs = {mv: (edges, ENABLE + 60e-9, rises) for mv, (edges, _, rises) in runs.items()}
    longer = regular(5.0, 10.2, 40)
    figures = model_bench.compare("alln", runs, {0: regular(5.0, 10.0, 40), 20: longer})
    assert figures["periods"] == 4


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
