import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import waveform  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
STEP = 10e-12


def square(high_ps, low_ps, periods, start_ps=0.0, stop_ps=None):
    """Ideal levels with 40 ps linear edges, sampled every STEP."""
    edges = []
    t = start_ps * 1e-12
    for _ in range(periods):
        edges.append((t, 1))
        t += high_ps * 1e-12
        edges.append((t, 0))
        t += low_ps * 1e-12
    stop = t + 1e-9 if stop_ps is None else stop_ps * 1e-12
    times = [k * STEP for k in range(int(stop / STEP) + 1)]
    values = []
    level, index = 0.0, 0
    for time in times:
        while index < len(edges) and edges[index][0] <= time:
            index += 1
        if index:
            edge, state = edges[index - 1]
            ramp = min((time - edge) / 40e-12, 1.0)
            level = VDD * (ramp if state else 1 - ramp)
        values.append(level)
    return times, values


def write(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return str(path)


def run(argv, capsys):
    code = waveform.main(argv)
    return code, capsys.readouterr()


def figure(out, name):
    values = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(name + " =")]
    assert values, out
    return values


# narrowest pulse

@pytest.mark.parametrize("high_ps, low_ps", [(300, 900), (900, 300)])
def test_narrowest_pulse_either_level(tmp_path, capsys, high_ps, low_ps):
    times, signal = square(high_ps, low_ps, 6, start_ps=500)
    path = write(tmp_path / "sliced.dat", [times, [VDD] * len(times), signal], ["time", "v(vdd)", "v(sliced)"])
    code, out = run(["pulses", path], capsys)
    assert code == 0
    assert figure(out.out, "narrowest_pulse_ps") == [pytest.approx(300, abs=2)]


def test_narrowest_pulse_one_short_pulse(tmp_path, capsys):
    times, signal = square(1000, 1000, 5, start_ps=500)
    short_times, short_signal = square(250, 1000, 1, start_ps=0)
    offset = len(times)
    times += [times[-1] + (k + 1) * STEP for k in range(len(short_times))]
    signal += short_signal
    path = write(tmp_path / "sliced.dat", [times, [VDD] * len(times), signal], ["time", "v(vdd)", "v(sliced)"])
    code, out = run(["pulses", path], capsys)
    assert code == 0 and offset
    assert figure(out.out, "narrowest_pulse_ps") == [pytest.approx(250, abs=2)]


def test_pulses_before_start_are_ignored(tmp_path, capsys):
    times, signal = square(100, 100, 2, start_ps=0)
    late_times, late_signal = square(500, 500, 4)
    times += [times[-1] + (k + 1) * STEP for k in range(len(late_times))]
    signal += late_signal
    path = write(tmp_path / "sliced.dat", [times, [VDD] * len(times), signal], ["time", "v(vdd)", "v(sliced)"])
    code, out = run(["pulses", path, "--from-ns", "1.3"], capsys)
    assert code == 0
    assert figure(out.out, "narrowest_pulse_ps") == [pytest.approx(500, abs=2)]


def test_threshold_follows_supply(tmp_path, capsys):
    # a 0.5 V swing never crosses half of 1.2 V
    times, signal = square(300, 300, 5)
    path = write(tmp_path / "sliced.dat", [times, [VDD] * len(times), [v * 0.5 / VDD for v in signal]],
                 ["time", "v(vdd)", "v(sliced)"])
    code, out = run(["pulses", path], capsys)
    assert code == 1
    assert "edges" in out.err


# window count

def window(tmp_path, count, tap_high_ps=2000, tap_low_ps=2000, periods=40, valid_ns=100.0, strobe=True):
    times, tap = square(tap_high_ps, tap_low_ps, periods, start_ps=10000, stop_ps=valid_ns * 1e3 + 25000)
    enable = [VDD if t >= 9e-9 else 0.0 for t in times]
    valid = [VDD if strobe and 0 <= t - valid_ns * 1e-9 < 20e-9 else 0.0 for t in times]
    bits = [[VDD if (count >> k) & 1 and t >= valid_ns * 1e-9 else 0.0 for t in times] for k in range(16)]
    names = ["time", "v(vdd)", "v(tap)", "v(en)", "v(valid)"] + [f"v(c{k})" for k in range(16)]
    return write(tmp_path / "window_alln.dat", [times, [VDD] * len(times), tap, enable, valid] + bits, names)


def test_count_matches_half_the_tap_edges(tmp_path, capsys):
    # 40 rising tap edges from 10 ns every 4 ns, sampled at 200 ns: 20 counts
    code, out = run(["count", window(tmp_path, 20, valid_ns=200)], capsys)
    assert code == 0
    assert figure(out.out, "count_error") == [0]


def test_count_edges_after_sample_are_ignored(tmp_path, capsys):
    # sampled at 90.5 ns: rising edges at 10, 14, ..., 90 ns are 21
    code, out = run(["count", window(tmp_path, 10, valid_ns=90.5)], capsys)
    assert code == 0
    assert figure(out.out, "count_error") == [0.5]


def test_count_of_every_edge_is_caught(tmp_path, capsys):
    code, out = run(["count", window(tmp_path, 40, valid_ns=200)], capsys)
    assert figure(out.out, "count_error") == [20]


def test_count_rising_edges_only(tmp_path, capsys):
    # high 1 ns and low 3 ns: a sample at 14.5 ns sees rising edges at 10 and 14 ns
    # but one falling edge, at 11 ns
    code, out = run(["count", window(tmp_path, 1, tap_high_ps=1000, tap_low_ps=3000, valid_ns=14.5)], capsys)
    assert figure(out.out, "count_error") == [0]


def test_count_bit_order(tmp_path, capsys):
    # 514 rising edges make 0x0101, which read backwards would be 0x8080
    code, out = run(["count", window(tmp_path, 0x0101, tap_high_ps=100, tap_low_ps=100, periods=514,
                                     valid_ns=120)], capsys)
    assert code == 0
    assert figure(out.out, "count_error") == [0]


# bad input

@pytest.mark.parametrize("case, message", [
    ("missing.dat", "no such file"),
    ("garbled.dat", "not a number"),
    ("short_header.dat", "header"),
])
def test_bad_input_fails(capsys, case, message):
    code, out = run(["pulses", os.path.join(CASES, case)], capsys)
    assert code == 1
    assert message in out.err
    assert "narrowest_pulse_ps" not in out.out


def test_count_without_strobe_fails(tmp_path, capsys):
    code, out = run(["count", window(tmp_path, 5, strobe=False)], capsys)
    assert code == 1
    assert "strobe" in out.err
    assert "count_error" not in out.out


def test_count_read_inside_the_strobe(tmp_path, capsys):
    # bits that change again right after the strobe must not be read late
    path = window(tmp_path, 20, valid_ns=200)
    rows = open(path).read().splitlines()
    late = [row.split() for row in rows[1:]]
    for row in late:
        if float(row[0]) > 220.5e-9:
            row[5:] = [f"{VDD:.6e}"] * 16
    with open(path, "w") as handle:
        handle.write(rows[0] + "\n" + "\n".join(" ".join(row) for row in late) + "\n")
    code, out = run(["count", path], capsys)
    assert figure(out.out, "count_error") == [0]


def test_time_running_backwards_fails(tmp_path, capsys):
    path = write(tmp_path / "sliced.dat", [[0, 2e-9, 1e-9, 3e-9], [VDD] * 4, [0, VDD, 0, VDD]],
                 ["time", "v(vdd)", "v(sliced)"])
    code, out = run(["pulses", path], capsys)
    assert code == 1
    assert "backwards" in out.err


def test_count_reports_tap_frequency(tmp_path, capsys):
    code, out = run(["count", window(tmp_path, 20, valid_ns=200)], capsys)
    assert figure(out.out, "tap_mhz") == [pytest.approx(250, rel=1e-3)]
    assert figure(out.out, "count") == [20]


def test_count_with_no_tap_edges_fails(tmp_path, capsys):
    code, out = run(["count", window(tmp_path, 0, periods=0, valid_ns=50)], capsys)
    assert code == 1
    assert "tap edges" in out.err
