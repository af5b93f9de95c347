import numpy as np
import pytest

from ctank import seq_bench
from ctank.seq_bench import NS, PERIOD

VDD = 1.2
N = 8
RELEASE = 50 * NS
ASSERT = 600 * NS
STOP = 650 * NS


def traces(ready_at=None, settle_at=150 * NS, ready_falls=True, extra_pd=None, clock_stop=None):
    """PD released at 50 ns and asserted at 600 ns, a 32 MHz clock, an envelope that
    rises linearly to 0.8 V by settle_at, and READY rising at ready_at."""
    time = np.arange(0, STOP, 0.05 * NS)
    pd = np.where((time < RELEASE) | (time >= ASSERT), VDD, 0.0)
    if extra_pd:
        start, stop = extra_pd
        pd[(time >= start) & (time < stop)] = VDD
    phase = (time % PERIOD) < PERIOD / 2
    clk = np.where(phase, VDD, 0.0)
    if clock_stop:
        start, stop = clock_stop
        clk[(time >= start) & (time < stop)] = 0.0
    env = np.clip((time - RELEASE) / (settle_at - RELEASE), 0, 1) * 0.8
    env[time >= ASSERT] = 0.8 * np.exp(-(time[time >= ASSERT] - ASSERT) / (5 * NS))
    ready = np.zeros_like(time)
    if ready_at is not None:
        up = time >= ready_at
        if ready_falls:
            up &= time < ASSERT + 0.5 * NS
        ready[up] = VDD
    return time, pd, clk, ready, env


def nominal_ready():
    """The (N + 3)th clock edge after the release."""
    edges = np.arange(0, STOP, PERIOD)
    return edges[edges > RELEASE][N + 2] + 0.3 * NS


def test_good_record_passes():
    assert seq_bench.check(*traces(ready_at=nominal_ready()), VDD, N) == []


def test_ready_before_settling_fails():
    found = seq_bench.check(*traces(ready_at=nominal_ready(), settle_at=500 * NS), VDD, N)
    assert any("before the amplitude settles" in text for text in found)


@pytest.mark.parametrize("shift", [-1, 1])
def test_wrong_clock_count_fails(shift):
    found = seq_bench.check(*traces(ready_at=nominal_ready() + shift * PERIOD), VDD, N)
    assert any("clocks from" in text for text in found)


def test_ready_not_falling_with_pd_fails():
    found = seq_bench.check(*traces(ready_at=nominal_ready(), ready_falls=False), VDD, N)
    assert any("while PD is high" in text for text in found)


def test_missing_ready_fails():
    found = seq_bench.check(*traces(ready_at=None), VDD, N)
    assert any("never rises" in text for text in found)


def test_short_pd_pulse_restarts_the_count():
    pulse = (400 * NS, 410 * NS)
    time, pd, clk, ready, env = traces(ready_at=nominal_ready(), extra_pd=pulse)
    # READY cleared by the pulse and never set again: the second stretch is too short to count
    ready[(time >= pulse[0] + 0.5 * NS)] = 0.0
    assert seq_bench.check(time, pd, clk, ready, env, VDD, N) == []

    # READY left high through the pulse
    time, pd, clk, ready, env = traces(ready_at=nominal_ready(), extra_pd=pulse)
    found = seq_bench.check(time, pd, clk, ready, env, VDD, N)
    assert any("while PD is high" in text for text in found)


def test_clock_stop_delays_ready():
    stop = (120 * NS, 250 * NS)
    edges = np.arange(0, STOP, PERIOD)
    running = edges[(edges > RELEASE) & ~((edges >= stop[0]) & (edges < stop[1]))]
    late = running[N + 2] + 0.3 * NS
    assert seq_bench.check(*traces(ready_at=late, clock_stop=stop), VDD, N) == []
    found = seq_bench.check(*traces(ready_at=nominal_ready(), clock_stop=stop), VDD, N)
    assert any("clocks from" in text for text in found)


def test_garbled_records_fail():
    time, pd, clk, ready, env = traces(ready_at=nominal_ready())
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, pd, clk[:-1], ready, env, VDD, N)
    env = env.copy()
    env[10] = np.nan
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, pd, clk, ready, env, VDD, N)
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, np.full_like(pd, VDD), clk, ready, env, VDD, N)


def test_cases_are_seeded_and_cover_every_kind():
    first = seq_bench.make_cases(10, 7, N)
    second = seq_bench.make_cases(10, 7, N)
    assert [(case.kind, case.speed, case.pd) for case in first] == \
        [(case.kind, case.speed, case.pd) for case in second]
    assert {case.kind for case in first} == {"release", "short_pulse", "near_edge", "clock_stop",
                                             "pulse_counting"}
    speeds = [case.speed for case in first]
    assert min(speeds) == pytest.approx(seq_bench.SPEEDS[0]) and max(speeds) == pytest.approx(seq_bench.SPEEDS[1])
    beyond = seq_bench.make_cases(10, 7, N, beyond=True)
    assert {case.speed for case in beyond} == {seq_bench.BEYOND_SPEED}
    assert {case.kind for case in beyond} == {case.kind for case in first}


def test_clock_holds_during_a_stop():
    case = seq_bench.make_cases(4, 7, N)[3]
    assert case.kind == "clock_stop"
    points = seq_bench.clock_pwl(case, VDD)
    start, stop = case.clock_stops[0]
    inside = [value for time, value in points if start + PERIOD < time < stop - PERIOD]
    assert inside == [] or len(set(inside)) == 1


def test_model_card_scales_the_loop():
    card = seq_bench.model_card({"p1": 1e4, "slewrate": 5e6, "dslew": 1e7, "tauf": 3e-9}, 2.0)
    assert "p1=20000" in card and "slewrate=1e+07" in card and "tauf=1.5e-09" in card
