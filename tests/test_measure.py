"""Measurement functions against synthetic signals with known answers."""

import math
import pathlib

import numpy as np
import pytest

from tyrwake import measure

CASES = pathlib.Path(__file__).parent / "cases"
FREF = 250e6
KVCO = 1e9


# wrdata files

def test_wrdata_pairs():
    data = measure.read_wrdata(CASES / "pairs.txt", ["vctrl", "p0"])
    t, v = data["p0"]
    assert t.tolist() == pytest.approx([0, 1e-12, 2e-12, 4e-12, 8e-12])
    assert v.tolist() == pytest.approx([0, 0.175, 0.35, 0.7, 0.7])
    assert data["vctrl"][1][2] == pytest.approx(0.352)


def test_wrdata_single_scale_matches_pairs():
    pairs = measure.read_wrdata(CASES / "pairs.txt", ["vctrl", "p0"])
    single = measure.read_wrdata(CASES / "single.txt", ["vctrl", "p0"])
    forced = measure.read_wrdata(CASES / "single.txt", ["vctrl", "p0"], single_scale=True)
    for name in ("vctrl", "p0"):
        for got in (single, forced):
            assert np.array_equal(got[name][0], pairs[name][0])
            assert np.array_equal(got[name][1], pairs[name][1])


def test_wrdata_header_row():
    data = measure.read_wrdata(CASES / "named.txt", ["vctrl", "p0"])
    assert data["p0"][1][-1] == pytest.approx(0.7)
    assert data["vctrl"][0].size == 5


def test_wrdata_one_vector_by_bare_name(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0e+00  1.0e-01 \n 1.0e-12  2.0e-01 \n 2.0e-12  1.5e-01 \n")
    t, v = measure.read_wrdata(path, "vctrl")["vctrl"]
    assert t.tolist() == [0.0, 1e-12, 2e-12]
    assert v.tolist() == [0.1, 0.2, 0.15]


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("truncated.txt", "line 4 has 3 columns"),
    ("cut_number.txt", "line 4"),
    ("garbled.txt", "line 3"),
    ("nan.txt", "NaN"),
    ("backward.txt", "not increasing at data row 3"),
])
def test_wrdata_bad_files_raise(case, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / case, ["vctrl", "p0"])


def test_wrdata_wrong_vector_count_raises():
    # four columns read as one time column and three vectors
    with pytest.raises(ValueError, match="repeats the time column"):
        measure.read_wrdata(CASES / "pairs.txt", ["a", "b", "c"])
    # three columns fit neither layout for two names given as pairs
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(CASES / "single.txt", ["vctrl", "p0"], single_scale=False)
    with pytest.raises(ValueError, match="fit neither"):
        measure.read_wrdata(CASES / "pairs.txt", ["a", "b", "c", "d"])


def test_wrdata_pairs_claimed_for_single_scale_raises(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" 0.0 1.0 2.0 3.0\n 1.0 1.5 2.5 3.5\n 2.0 1.2 2.2 3.2\n")
    with pytest.raises(ValueError, match="differs from the time column"):
        measure.read_wrdata(path, ["a", "b"])


def test_wrdata_header_alone_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            v(vctrl)       \n")
    with pytest.raises(ValueError, match="no data rows"):
        measure.read_wrdata(path, ["vctrl"])


def test_wrdata_minus_nan_and_inf_raise(tmp_path):
    for token in ("-nan", "inf"):
        path = tmp_path / f"{token}.txt"
        path.write_text(f" 0.0 1.0\n 1.0 {token}\n 2.0 1.0\n")
        with pytest.raises(ValueError, match="NaN or infinite"):
            measure.read_wrdata(path, ["a"])


# crossings

def test_crossings_of_a_sine():
    frequency = 1e9
    t = np.linspace(0, 5.2e-9, 5201)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * t)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    both = measure.crossings(t, v, 0.35, "both")
    # t = 0 sits exactly on the level, so it is not a crossing from below
    assert rise == pytest.approx(np.arange(1, 6) * 1e-9, abs=1e-15)
    assert fall == pytest.approx((np.arange(5) + 0.5) * 1e-9, abs=1e-15)
    assert both == pytest.approx(np.sort(np.concatenate([rise, fall])))


def test_crossings_offset_level_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.75, "rise") == pytest.approx([0.75, 2.75])


def test_crossings_touching_level_alternates():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 0.5])
    assert measure.crossings(t, v, 0.5, "rise").tolist() == [1.0, 3.0]
    assert measure.crossings(t, v, 0.5, "fall").tolist() == [1.0]


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
])
def test_crossings_bad_input_raises(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_bad_edge_raises():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# worst

def test_worst_in_both_orders():
    assert measure.worst([1.0, 5.0, 3.0], "max") == 5.0
    assert measure.worst([5.0, 1.0, 3.0], "max") == 5.0
    assert measure.worst([3.0, 1.0, 5.0], "min") == 1.0
    assert measure.worst([1.0, 3.0, 5.0], "min") == 1.0
    assert measure.worst([-2.0, 1.0], "max") == 1.0
    assert measure.worst([1.0, -2.0], "min") == -2.0


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, math.nan], "max"),
                                           ([1.0], "largest")])
def test_worst_bad_input_raises(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)


# phase error

def reference_edges(count=14, period=1 / FREF):
    return 1e-9 + np.arange(count) * period


def test_phase_error_fdiv_lags_and_leads():
    ref = reference_edges()
    offsets = np.full(ref.size, 3e-12)
    offsets[-7] = 12e-12
    lag = measure.phase_errors_ps(ref, ref + offsets)
    assert lag.size == 10
    assert lag.max() == pytest.approx(12.0)
    assert np.all(lag > 0)
    assert measure.phase_error_ps(ref, ref + offsets) == pytest.approx(12.0)

    lead = measure.phase_errors_ps(ref, ref - offsets)
    assert lead.min() == pytest.approx(-12.0)
    assert np.all(lead < 0)
    assert measure.phase_error_ps(ref, ref - offsets) == pytest.approx(12.0)


def test_phase_error_swapped_inputs_flip_sign():
    ref = reference_edges()
    fdiv = ref + 8e-12
    assert measure.phase_errors_ps(ref, fdiv) == pytest.approx(np.full(10, 8.0))
    assert measure.phase_errors_ps(fdiv, ref) == pytest.approx(np.full(10, -8.0))


def test_phase_error_worst_first_or_last_in_window():
    ref = reference_edges()
    rising = np.linspace(1e-12, 15e-12, ref.size)
    falling = rising[::-1].copy()
    assert measure.phase_error_ps(ref, ref + rising) == pytest.approx(15.0)
    assert measure.phase_error_ps(ref, ref + falling) == pytest.approx(falling[-10] * 1e12)
    assert measure.phase_error_ps(ref, ref - rising) == pytest.approx(15.0)


def test_phase_error_window_is_the_last_cycles():
    ref = reference_edges(20)
    offsets = np.full(ref.size, 2e-12)
    offsets[5] = 300e-12
    assert measure.phase_error_ps(ref, ref + offsets, cycles=10) == pytest.approx(2.0)
    assert measure.phase_error_ps(ref, ref + offsets, cycles=15) == pytest.approx(300.0)


def test_phase_error_too_few_edges_raises():
    ref = reference_edges(8)
    with pytest.raises(ValueError, match="fewer"):
        measure.phase_error_ps(ref, ref + 1e-12)


def test_phase_error_missing_fdiv_edge_raises():
    ref = reference_edges()
    fdiv = (ref + 5e-12)[:-1]
    with pytest.raises(ValueError, match="no fdiv edge"):
        measure.phase_error_ps(ref, fdiv)


def test_phase_error_both_fdiv_edges_raise():
    # falling edges given with the rising ones: two candidates per reference edge
    ref = reference_edges()
    fdiv = np.sort(np.concatenate([ref + 5e-12, ref + 5e-12 + 1.2e-9]))
    with pytest.raises(ValueError, match="ambiguous"):
        measure.phase_error_ps(ref, fdiv)


def test_phase_error_glitch_on_fdiv_raises():
    ref = reference_edges()
    fdiv = np.sort(np.append(ref + 5e-12, ref[-3] + 60e-12))
    with pytest.raises(ValueError, match="ambiguous"):
        measure.phase_error_ps(ref, fdiv)


def test_phase_error_both_reference_edges_raise():
    # both reference edges passed: half the reference edges find no fdiv edge near
    ref = reference_edges()
    both = np.sort(np.concatenate([ref, ref + 0.5 / FREF]))
    with pytest.raises(ValueError):
        measure.phase_error_ps(both, ref + 5e-12)


# frequency error

def output_crossings(ppm, ratio=20, cycles=13, level=0.35):
    """Rising crossings of a sampled output running ppm off ratio * FREF."""
    frequency = ratio * FREF * (1 + ppm * 1e-6)
    t = np.arange(0, cycles / FREF, 1e-12)
    v = level + 0.3 * np.sin(2 * np.pi * frequency * t + 0.4)
    return measure.crossings(t, v, level)


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_freq_error_sign(ppm):
    ref = np.arange(13) / FREF + 0.13e-9
    assert measure.freq_error_ppm(output_crossings(ppm), ref, 20) == pytest.approx(ppm, abs=0.5)


def test_freq_error_wrong_ratio_is_large():
    ref = np.arange(13) / FREF + 0.13e-9
    error = measure.freq_error_ppm(output_crossings(0.0), ref, 18)
    assert error == pytest.approx((20 / 18 - 1) * 1e6, rel=1e-5)


def test_freq_error_swapped_inputs_raise():
    ref = np.arange(13) / FREF + 0.13e-9
    with pytest.raises(ValueError, match="output crossings inside"):
        measure.freq_error_ppm(ref, output_crossings(50.0), 20)


def test_freq_error_too_few_reference_edges_raises():
    with pytest.raises(ValueError, match="reference edges"):
        measure.freq_error_ppm(output_crossings(0.0), np.arange(10) / FREF, 20)


# fundamental and spurs

def control_line(v1, t, offset=0.32):
    """vctrl with a known fref ripple, two harmonics and a DC offset."""
    return (offset + v1 * np.cos(2 * np.pi * FREF * t + 0.7)
            + 0.6 * v1 * np.cos(4 * np.pi * FREF * t)
            + 0.3 * v1 * np.sin(6 * np.pi * FREF * t + 1.1))


def uneven_times(stop, count=30000, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, count)]))


def test_fundamental_of_sine_and_harmonic():
    t = uneven_times(41.3e-9)
    v = 0.2 + 0.1 * np.sin(2 * np.pi * FREF * t) + 0.05 * np.cos(6 * np.pi * FREF * t)
    assert measure.fundamental(t, v, FREF) == pytest.approx(0.1, rel=1e-3)
    assert measure.fundamental(t, v, 3 * FREF) == pytest.approx(0.05, rel=1e-3)
    assert measure.fundamental(t, v, 2 * FREF) < 1e-4


def test_fundamental_explicit_window():
    t = uneven_times(40e-9)
    v = np.where(t < 20e-9, 0.1, 0.03) * np.sin(2 * np.pi * FREF * t)
    assert measure.fundamental(t, v, FREF, t_start=0.0, cycles=5) == pytest.approx(0.1, rel=1e-3)
    assert measure.fundamental(t, v, FREF, cycles=5) == pytest.approx(0.03, rel=1e-3)
    assert measure.fundamental(t, v, FREF, t_start=20e-9) == pytest.approx(0.03, rel=1e-3)


def test_fundamental_of_narrow_steps():
    # 100 ps pulses of 10 mV each reference cycle, on a 50 ps grid elsewhere
    width, height = 100e-12, 0.01
    starts = 1.013e-9 + np.arange(30) / FREF
    corners = np.concatenate([starts - 1e-15, starts, starts + width, starts + width + 1e-15])
    t = np.unique(np.concatenate([np.arange(0, 120e-9, 50e-12) + 7e-12, corners]))
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t <= start + width)] = height
    expected = 2 * height / math.pi * math.sin(math.pi * width * FREF)
    assert measure.fundamental(t, v, FREF) == pytest.approx(expected, rel=1e-3)


def test_fundamental_short_span_raises():
    t = np.linspace(0, 3.9e-9, 100)
    with pytest.raises(ValueError, match="less than one whole period"):
        measure.fundamental(t, np.sin(2 * np.pi * FREF * t), FREF)
    t = np.linspace(0, 20e-9, 100)
    with pytest.raises(ValueError, match="outside the data"):
        measure.fundamental(t, np.sin(2 * np.pi * FREF * t), FREF, t_start=10e-9, cycles=3)


def test_spur_from_control_line():
    t = uneven_times(80.7e-9)
    v1 = 3.5e-3
    expected = 20 * math.log10(KVCO * v1 / (2 * FREF))
    assert expected == pytest.approx(-43.098, abs=1e-3)
    assert measure.spur_dbc(t, control_line(v1, t), KVCO, FREF) == pytest.approx(expected, abs=0.02)
    doubled = measure.spur_dbc(t, control_line(2 * v1, t), KVCO, FREF)
    assert doubled - expected == pytest.approx(6.02, abs=0.03)
    negative = measure.spur_dbc(t, control_line(v1, t), -KVCO, FREF)
    assert negative == pytest.approx(expected, abs=0.02)


def test_spur_flat_line_raises():
    t = np.linspace(0, 40e-9, 1000)
    with pytest.raises(ValueError, match="no component"):
        measure.spur_dbc(t, np.full(t.size, 0.35), KVCO, FREF)


def test_second_harmonic_from_control_line():
    t = uneven_times(80.7e-9)
    v1 = 3.5e-3
    line = control_line(v1, t)
    assert measure.fundamental(t, line, FREF, harmonic=2) == pytest.approx(0.6 * v1, rel=1e-3)
    assert measure.fundamental(t, line, FREF, harmonic=3) == pytest.approx(0.3 * v1, rel=1e-3)
    assert measure.fundamental(t, line, FREF, harmonic=1) == pytest.approx(v1, rel=1e-3)

    # the 500 MHz line of peak V2 gives a sideband of Kvco V2 / (2 * 2 fref)
    first = 20 * math.log10(KVCO * v1 / (2 * FREF))
    second = 20 * math.log10(KVCO * 0.6 * v1 / (4 * FREF))
    assert second == pytest.approx(-53.556, abs=1e-3)
    assert measure.spur_dbc(t, line, KVCO, FREF, harmonic=2) == pytest.approx(second, abs=0.02)
    assert measure.spur_dbc(t, line, KVCO, FREF, harmonic=1) == pytest.approx(first, abs=0.02)
    assert measure.spur_dbc(t, line, KVCO, FREF) == pytest.approx(first, abs=0.02)
    doubled = measure.spur_dbc(t, control_line(2 * v1, t), -KVCO, FREF, harmonic=2)
    assert doubled - second == pytest.approx(6.02, abs=0.03)


def test_second_harmonic_window_counts_reference_periods():
    # the 500 MHz line is 2 mV for the first 16 ns of the window and 6 mV after
    t = uneven_times(44e-9)
    amplitude = np.where(t < 20e-9, 2e-3, 6e-3)
    v = 0.3 + 5e-3 * np.sin(2 * np.pi * FREF * t) + amplitude * np.cos(4 * np.pi * FREF * t)
    window = dict(t_start=4e-9, cycles=8)
    assert measure.fundamental(t, v, FREF, harmonic=2, **window) == pytest.approx(4e-3, rel=1e-3)
    expected = 20 * math.log10(KVCO * 4e-3 / (4 * FREF))
    assert measure.spur_dbc(t, v, KVCO, FREF, harmonic=2, **window) == \
        pytest.approx(expected, abs=0.02)


def test_second_harmonic_detrended_beside_a_large_fundamental():
    # 10 mV at 250 MHz and 1 mV at 500 MHz on a 40 mV ramp over eight cycles
    t = uneven_times(32e-9)
    v = (0.3 + 10e-3 * np.sin(2 * np.pi * FREF * t + 0.4)
         + 1e-3 * np.sin(4 * np.pi * FREF * t) + 40e-3 * t / 32e-9)
    assert measure.fundamental(t, v, FREF, harmonic=2, detrend=True) == \
        pytest.approx(1e-3, rel=5e-3)
    assert measure.fundamental(t, v, FREF, detrend=True) == pytest.approx(10e-3, rel=5e-3)
    # the plain DFT takes the ramp's share at 500 MHz, about 40 mV / (16 pi)
    assert abs(measure.fundamental(t, v, FREF, harmonic=2) - 1e-3) > 0.5e-3


@pytest.mark.parametrize("harmonic", [0, -1, 1.5, True, 512])
def test_bad_harmonic_raises(harmonic):
    t = uneven_times(40e-9)
    with pytest.raises(ValueError, match="harmonic"):
        measure.fundamental(t, control_line(3e-3, t), FREF, harmonic=harmonic)


def test_spur2_flat_line_raises():
    t = np.linspace(0, 40e-9, 1000)
    with pytest.raises(ValueError, match="no component at 2 times fref"):
        measure.spur_dbc(t, np.full(t.size, 0.35), KVCO, FREF, harmonic=2)


def modulated_output(v1, carrier=5e9, stop=120e-9, step=1e-12):
    """Output of an oscillator of gain KVCO driven by control_line, and that line."""
    t = np.arange(0, stop, step)
    omega = 2 * np.pi * FREF
    # integral of control_line less its offset, in volt-seconds
    integral = (v1 * (np.sin(omega * t + 0.7) - math.sin(0.7)) / omega
                + 0.6 * v1 * np.sin(2 * omega * t) / (2 * omega)
                - 0.3 * v1 * (np.cos(3 * omega * t + 1.1) - math.cos(1.1)) / (3 * omega))
    phase = 2 * np.pi * (carrier * t + KVCO * integral)
    output = 0.35 + 0.35 * np.tanh(3 * np.sin(phase))
    return t, output, control_line(v1, t)


def test_spur_estimates_agree_on_fm_output():
    v1 = 5e-3
    expected = 20 * math.log10(KVCO * v1 / (2 * FREF))
    t, output, line = modulated_output(v1)
    edges = measure.crossings(t, output, 0.35)
    from_line = measure.spur_dbc(t, line, KVCO, FREF, t_start=10e-9, cycles=25)
    from_edges = measure.spur_from_crossings_dbc(edges, FREF, t_start=10e-9, cycles=25)
    given = measure.spur_from_crossings_dbc(edges, FREF, f_out=5e9, t_start=10e-9, cycles=25)
    assert from_line == pytest.approx(expected, abs=0.05)
    assert from_edges == pytest.approx(from_line, abs=0.2)
    assert given == pytest.approx(from_line, abs=0.2)
    assert measure.spur_from_crossings_dbc(edges, FREF) == pytest.approx(from_line, abs=0.2)

    # a window ending with the trace, past the last crossing
    start = t[-1] - 25 / FREF
    assert edges[-1] < t[-1]
    at_end = measure.spur_from_crossings_dbc(edges, FREF, t_start=start, cycles=25)
    assert at_end == pytest.approx(measure.spur_dbc(t, line, KVCO, FREF, t_start=start, cycles=25),
                                   abs=0.2)


def test_spur_crossings_catch_doubled_modulation():
    t, output, _ = modulated_output(5e-3)
    single = measure.spur_from_crossings_dbc(measure.crossings(t, output, 0.35), FREF)
    t, output, _ = modulated_output(10e-3)
    double = measure.spur_from_crossings_dbc(measure.crossings(t, output, 0.35), FREF)
    assert double - single == pytest.approx(6.02, abs=0.2)


def drifting_output(v1, slope, carrier=5e9, stop=60e-9, step=1e-12):
    """modulated_output with a steady ramp of `slope` V/s added to the control line."""
    t, _, line = modulated_output(v1, carrier, stop, step)
    integral = (v1 * (np.sin(2 * np.pi * FREF * t + 0.7) - math.sin(0.7)) / (2 * np.pi * FREF)
                + 0.6 * v1 * np.sin(4 * np.pi * FREF * t) / (4 * np.pi * FREF)
                - 0.3 * v1 * (np.cos(6 * np.pi * FREF * t + 1.1) - math.cos(1.1)) / (6 * np.pi * FREF)
                + 0.5 * slope * t ** 2)
    output = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * (carrier * t + KVCO * integral)))
    return t, output, line + slope * t


def test_fundamental_detrended_ignores_a_ramp():
    t = uneven_times(32e-9)
    ripple = 3e-3 * np.sin(2 * np.pi * FREF * t + 0.4)
    ramp = 20e-3 * t / 32e-9
    assert measure.fundamental(t, 0.3 + ripple + ramp, FREF, detrend=True) == \
        pytest.approx(3e-3, rel=5e-3)
    # the plain DFT mixes in the ramp's share, about 20 mV / (8 pi)
    assert abs(measure.fundamental(t, 0.3 + ripple + ramp, FREF) - 3e-3) > 0.5e-3
    # a doubled ripple still doubles on a ramp
    assert measure.fundamental(t, 0.3 + 2 * ripple - ramp, FREF, detrend=True) == \
        pytest.approx(6e-3, rel=5e-3)


def test_spur_estimates_agree_on_a_drifting_loop():
    v1, slope = 4e-3, 40e-3 / 32e-9
    expected = 20 * math.log10(KVCO * v1 / (2 * FREF))
    t, output, line = drifting_output(v1, slope)
    edges = measure.crossings(t, output, 0.35)
    window = dict(t_start=20e-9, cycles=8)
    from_line = measure.spur_dbc(t, line, KVCO, FREF, detrend=True, **window)
    from_edges = measure.spur_from_crossings_dbc(edges, FREF, detrend=True, **window)
    assert from_line == pytest.approx(expected, abs=0.05)
    assert from_edges == pytest.approx(expected, abs=0.1)
    # without the trend both estimates miss
    assert abs(measure.spur_dbc(t, line, KVCO, FREF, **window) - expected) > 0.5
    assert abs(measure.spur_from_crossings_dbc(edges, FREF, **window) - expected) > 0.5


def test_spur_crossings_missing_edge_raises():
    t, output, _ = modulated_output(5e-3, stop=60e-9)
    edges = measure.crossings(t, output, 0.35)
    with pytest.raises(ValueError, match="missing or doubled"):
        measure.spur_from_crossings_dbc(np.delete(edges, 40), FREF)


# bands

# Codes 0 to 5 from slow to fast in GHz, every band 0.5 GHz wide. Pair (1, 2)
# overlaps 20%, and pair (4, 5) overlaps 10% but lies wholly above 5.0 GHz.
LOW = [3.6, 3.95, 4.35, 4.7, 5.05, 5.5]
HIGH = [4.1, 4.45, 4.85, 5.2, 5.55, 6.0]


def hertz(values):
    return [value * 1e9 for value in values]


def test_bands_code_zero_slowest():
    fmin, fmax, overlap = measure.band_figures(hertz(LOW), hertz(HIGH))
    assert fmin == pytest.approx(3.6e9)
    assert fmax == pytest.approx(6.0e9)
    assert overlap == pytest.approx(20.0)


def test_bands_code_zero_fastest_and_ends_swapped():
    figures = measure.band_figures(hertz(HIGH[::-1]), hertz(LOW[::-1]))
    assert figures == pytest.approx((3.6e9, 6.0e9, 20.0))


def test_bands_least_overlap_first_or_last():
    low = [3.9, 4.2, 4.5, 4.8]
    high = [4.3, 4.7, 4.95, 5.3]
    # pair (0, 1) overlaps 0.1 of 0.4, pair (2, 3) 0.15 of 0.45, pair (1, 2) 0.2 of 0.45
    assert measure.band_figures(hertz(low), hertz(high))[2] == pytest.approx(25.0)
    assert measure.band_figures(hertz(low[::-1]), hertz(high[::-1]))[2] == pytest.approx(25.0)


def test_bands_gap_is_negative():
    low = list(LOW)
    low[2] = 4.5
    # 50 MHz gap between 4.45 and 4.5 GHz, narrower band 0.35 GHz wide
    figures = measure.band_figures(hertz(low), hertz(HIGH))
    assert figures[2] == pytest.approx(-100 / 7)
    reverse = measure.band_figures(hertz(HIGH[::-1]), hertz(low[::-1]))
    assert reverse[2] == pytest.approx(-100 / 7)


def test_bands_out_of_order_code_caught():
    # codes 2 and 3 exchanged, as a band bit on the wrong node would do
    order = [0, 1, 3, 2, 4, 5]
    figures = measure.band_figures(hertz([LOW[i] for i in order]), hertz([HIGH[i] for i in order]))
    assert figures[2] < 0


@pytest.mark.parametrize("low, high", [
    ([4.0e9, 4.5e9], [4.6e9]),
    ([4.0e9, None], [4.6e9, 5.1e9]),
    ([4.0e9, math.nan], [4.6e9, 5.1e9]),
    ([4.0e9, 0.0], [4.6e9, 5.1e9]),
    ([4.0e9, -4.5e9], [4.6e9, 5.1e9]),
    ([4.0e9, 4.5e9], [4.6e9, 4.5e9]),
    ([4.0e9], [4.6e9]),
    ([1.0e9, 1.5e9], [1.6e9, 2.0e9]),
])
def test_bands_bad_input_raises(low, high):
    with pytest.raises(ValueError):
        measure.band_figures(low, high)


# lock evidence

def test_count_errors_of_a_steady_divider():
    out = np.arange(0, 100.5) * 0.2e-9 + 0.03e-9
    div = np.arange(1, 5) * 4e-9
    assert measure.count_errors(out, div, 20).tolist() == [0, 0, 0]
    # ratio 19 read against 20, and a missing output edge in one interval
    assert measure.count_errors(out, div, 19).tolist() == [1, 1, 1]
    assert measure.count_errors(np.delete(out, 50), div, 20).tolist() == [0, -1, 0]


def test_count_errors_swapped_or_bad_inputs_raise():
    out = np.arange(0, 100.5) * 0.2e-9 + 0.03e-9
    div = np.arange(1, 5) * 4e-9
    with pytest.raises(ValueError, match="do not span"):
        measure.count_errors(div, out, 20)
    with pytest.raises(ValueError, match="at least 2"):
        measure.count_errors(out, div[:1], 20)
    with pytest.raises(ValueError, match="NaN"):
        measure.count_errors(np.append(out, np.nan), div, 20)
    with pytest.raises(ValueError, match="ratio"):
        measure.count_errors(out, div, 0)


def loop_sequence(start, gain, drift, cycles=20):
    """Phase errors of a loop that takes `gain` of the error off each cycle, under a drift."""
    errors = [start]
    for _ in range(cycles):
        errors.append(errors[-1] + drift - gain * errors[-1])
    return errors


@pytest.mark.parametrize("start, gain, drift, ok", [
    (100.0, 0.167, 1.59, 1),      # from the 100 ps step at tt's gain and drift
    (100.0, -0.167, 1.59, 0),     # the same loop with the ring's gain inverted
    (-100.0, 0.167, 1.59, 1),
    (-100.0, -0.167, 1.59, 0),
    (100.0, 0.167, -4.0, 1),      # a drift that helps the correction
    (100.0, -0.167, -8.0, 0),     # a drift that would pull an inverted loop back
    (100.0, 0.0, -4.0, 0),        # no loop, the drift alone brings the error down
])
def test_correction_ok(start, gain, drift, ok):
    assert measure.correction_ok(loop_sequence(start, gain, drift), drift) == ok


def test_correction_small_step_needs_the_drift():
    # From 20 ps the drift hides an inverted loop from a test that looks at the errors alone,
    # which fall here; taken against the drift it reads 0
    errors = loop_sequence(-20.0, -0.05, 1.59, cycles=10)
    assert abs(errors[-1]) < abs(errors[0])
    assert measure.correction_ok(errors, 1.59) == 0
    assert measure.correction_ok(loop_sequence(-20.0, 0.167, 1.59, cycles=10), 1.59) == 1


def test_loop_correction():
    assert measure.loop_correction_ps([10.0, 8.0, 7.0], 1.0) == pytest.approx(-5.0)


def test_correction_bad_input_raises():
    with pytest.raises(ValueError, match="at least 2"):
        measure.correction_ok([5.0], 1e-15)
    with pytest.raises(ValueError, match="NaN"):
        measure.correction_ok([5.0, np.nan], 1e-15)
    with pytest.raises(ValueError, match="finite"):
        measure.correction_ok([5.0, 2.0], float("nan"))
    with pytest.raises(ValueError, match="at least 2"):
        measure.correction_ok([], 0.0)

