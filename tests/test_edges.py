# =============================================================================
# test_edges.py             edge detection with hysteresis
# =============================================================================

import numpy as np
import pytest

from measure import edges

PERIOD = 1 / 13.56e6


def square(time, period, rise_at, high_time, level=1.2, edge=2e-9):
    """Trapezoidal clock with its first rising edge starting at rise_at."""
    phase = np.mod(time - rise_at, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high_time) / edge, 0, 1)
    return level * (up - down) * (time >= rise_at)


# -----------------------------------------------------------------------------
# Edge times
# -----------------------------------------------------------------------------
def test_square_edges_at_known_times():
    time = np.arange(0, 1e-6, 0.1e-9)
    value = square(time, PERIOD, 10e-9, 20e-9)
    rising, falling = edges.edges(time, value, 0.4, 0.8)

    # rising crosses 0.8 V two thirds up a 2 ns ramp, falling crosses 0.4 V
    expected_rising = 10e-9 + (2 / 3) * 2e-9 + PERIOD * np.arange(len(rising))
    expected_falling = 10e-9 + 20e-9 + (2 / 3) * 2e-9 + PERIOD * np.arange(len(falling))
    assert len(rising) == 14 and len(falling) == 14
    assert np.allclose(rising, expected_rising, atol=1e-12)
    assert np.allclose(falling, expected_falling, atol=1e-12)


def test_sine_edges_and_direction():
    time = np.arange(0, 2e-6, 0.05e-9)
    value = 0.6 - 0.6 * np.cos(2 * np.pi * time / PERIOD)
    rising, falling = edges.edges(time, value, 0.4, 0.8)

    # the first rising crossing of 0.8 V, then one a period
    first = np.arccos(-1 / 3) / (2 * np.pi) * PERIOD
    assert rising[0] == pytest.approx(first, abs=1e-11)
    assert np.allclose(np.diff(rising), PERIOD, atol=1e-11)
    # falling crosses 0.4 V after the peak at half a period
    assert falling[0] == pytest.approx(PERIOD - np.arccos(1 / 3) / (2 * np.pi) * PERIOD, abs=1e-11)
    assert np.all(falling > rising[0])


def test_hysteresis_rejects_ripple_inside_band():
    time = np.arange(0, 1e-6, 1e-9)
    value = 0.6 + 0.15 * np.sin(2 * np.pi * 50e6 * time)
    value[:10] = 0.0
    rising, falling = edges.edges(time, value, 0.4, 0.8)
    assert len(rising) == 0 and len(falling) == 0


def test_start_inside_band_is_no_edge():
    time = np.arange(5) * 1.0
    rising, falling = edges.edges(time, [0.6, 0.9, 0.9, 0.1, 0.1], 0.4, 0.8)
    assert len(rising) == 0
    assert falling == pytest.approx([2.0 + 0.5 / 0.8])


# -----------------------------------------------------------------------------
# Edges per carrier cycle
# -----------------------------------------------------------------------------
def clock_rising(time, value):
    return edges.edges(time, value, 0.4, 0.8)[0]


def test_regular_clock_has_one_edge_each_cycle():
    time = np.arange(0, 3e-6, 0.2e-9)
    counts = edges.edges_per_cycle(clock_rising(time, square(time, PERIOD, 3e-9, PERIOD / 2)),
                                   0.0, 3e-6, PERIOD)
    assert len(counts) >= 39
    assert np.all(counts == 1)


def test_missing_pulse_and_glitch_are_counted():
    time = np.arange(0, 3e-6, 0.2e-9)
    value = square(time, PERIOD, 3e-9, PERIOD / 2)
    value[(time > 10 * PERIOD) & (time < 11 * PERIOD)] = 0.0
    glitch = (time > 20.6 * PERIOD) & (time < 20.6 * PERIOD + 3e-9)
    value[glitch] = 1.2
    counts = edges.edges_per_cycle(clock_rising(time, value), 0.0, 3e-6, PERIOD)
    assert np.sum(counts == 0) == 1
    assert np.sum(counts == 2) == 1
    assert np.sum(np.abs(counts - 1)) == 2


def test_half_frequency_clock_fails_half_the_cycles():
    time = np.arange(0, 3e-6, 0.2e-9)
    value = square(time, 2 * PERIOD, 3e-9, PERIOD)
    counts = edges.edges_per_cycle(clock_rising(time, value), 0.0, 3e-6, PERIOD)
    assert abs(np.sum(np.abs(counts - 1)) - len(counts) / 2) <= 1


def test_jitter_near_cycle_boundary_does_not_count():
    # edges at phase 0 of the window with +-1 ns jitter
    rng = np.random.default_rng(1)
    edge_times = PERIOD * np.arange(1, 40) + rng.uniform(-1e-9, 1e-9, 39)
    counts = edges.edges_per_cycle(edge_times, 0.0, 40 * PERIOD, PERIOD)
    assert np.all(counts == 1)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("time, value", [
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
])
def test_bad_waveform_raises(time, value):
    with pytest.raises(ValueError):
        edges.edges(time, value, 0.4, 0.8)


def test_swapped_thresholds_raise():
    with pytest.raises(ValueError):
        edges.edges([0, 1, 2], [0, 1, 0], 0.8, 0.4)


def test_bad_period_raises():
    with pytest.raises(ValueError):
        edges.edges_per_cycle([1e-9], 0.0, 1e-6, 0.0)
