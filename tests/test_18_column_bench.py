"""Measurements of the column bench (benches/columns/bench.py) on made-up waveforms with known answers."""
import importlib.util
import sys
from pathlib import Path

import numpy
import pytest

from daslice import golden
from daslice.golden import Vector

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "columns"))
spec = importlib.util.spec_from_file_location("bench", ROOT / "benches" / "columns" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError, Event = bench.BenchError, bench.Event

VDD = 1.8
OUTPUTS = ["COUT"] + [f"S[{bit}]" for bit in range(8)]


class Words:
    """Stands in for BenchVectors: the expected word of each vector is its a field."""
    dual = False

    def expected(self, vector):
        return vector.a


def run_of(words, crossings=None, stop=30.0, step=0.001):
    """Events 10 ns apart whose expected words are given, and output waves that cross VDD/2 where crossings
    says ({(event index, port): ns after the edge}) and else switch 100 ps after the edge."""
    run_events = [Event(10.0 * index, "rows", Vector(word, 0, 0), True) for index, word in enumerate(words)]
    time = numpy.arange(0, stop + step / 2, step)
    data = {"time": time}
    for port in OUTPUTS:
        bit = 8 if port == "COUT" else int(port[2])
        wave = numpy.full_like(time, VDD * (words[0] >> bit & 1))
        for index in range(1, len(words)):
            before, after = words[index - 1] >> bit & 1, words[index] >> bit & 1
            if before == after:
                continue
            middle = 10.0 * index + (crossings or {}).get((index, port), 0.1)
            ramp = numpy.clip((time - middle) / 0.05 + 0.5, 0, 1)
            level = before + (after - before) * ramp
            wave = numpy.where(time >= 10.0 * index, VDD * level, wave)
        data[f"v({bench.node(port).lower()})"] = wave
    return run_events, data


# STROBES, SETTLING AND SKEW

def test_a_clean_run_has_no_errors_and_its_known_settling_and_skew():
    words = [0x000, 0x0FF, 0x100]
    crossings = {(1, "S[0]"): 0.2, (1, "S[7]"): 1.7, (2, "COUT"): 2.5, (2, "S[3]"): 0.6, (2, "S[5]"): 0.4}
    run_events, data = run_of(words, crossings)
    errors, late, strobes, edges = bench.judge(Words(), run_events, 30.0, data, VDD, OUTPUTS)
    assert errors == [] and late == [] and strobes == 27
    first, second = edges
    start = bench.RAMP_NS / 2
    assert first.settle_ps == pytest.approx((1.7 - start) * 1e3, abs=2)
    # S[1] to S[6] switch at the default 100 ps, before S[0]
    assert first.skew_ps == pytest.approx(1600, abs=2) and first.last == "S[7]"
    # COUT is the last output of the second edge but takes no part in the sum skew
    assert second.settle_ps == pytest.approx((2.5 - start) * 1e3, abs=2) and second.last == "COUT"
    assert second.skew_ps == pytest.approx(500, abs=2)


def test_skew_takes_the_earliest_and_latest_in_either_order():
    for early, late_port in (("S[1]", "S[6]"), ("S[6]", "S[1]")):
        run_events, data = run_of([0x000, 0x042], {(1, early): 0.3, (1, late_port): 1.3})
        _, _, _, (edge,) = bench.judge(Words(), run_events, 20.0, data, VDD, OUTPUTS)
        assert edge.skew_ps == pytest.approx(1000, abs=2)


def test_an_output_just_outside_its_band_at_a_strobe_is_an_error():
    run_events, data = run_of([0x000, 0x001])
    band = bench.SETTLED * VDD
    after = data["time"] >= 10.0
    for offset, count in ((band * 0.98, 0), (band * 1.02, 1)):
        shifted = dict(data)
        shifted["v(s0)"] = data["v(s0)"] - offset * after
        errors, *_ = bench.judge(Words(), run_events, 20.0, shifted, VDD, OUTPUTS)
        assert len(errors) == count
    low = dict(data)
    low["v(s1)"] = data["v(s1)"] + band * 1.02 * after
    errors, *_ = bench.judge(Words(), run_events, 20.0, low, VDD, OUTPUTS)
    assert len(errors) == 1 and "S[1]" in errors[0]


def test_an_output_that_never_switches_is_an_error_and_late():
    run_events, data = run_of([0x000, 0x080])
    data["v(s7)"] = numpy.zeros_like(data["time"])
    errors, late, _, (edge,) = bench.judge(Words(), run_events, 20.0, data, VDD, OUTPUTS)
    assert len(errors) == 1 and len(late) == 1 and edge.settle_ps is None


def test_a_short_run_or_a_missing_output_fails():
    run_events, data = run_of([0x000, 0x001])
    with pytest.raises(BenchError, match="stops at"):
        bench.judge(Words(), run_events, 30.5, data, VDD, OUTPUTS)
    del data["v(s4)"]
    with pytest.raises(BenchError, match="no vector v\\(s4\\)"):
        bench.judge(Words(), run_events, 20.0, data, VDD, OUTPUTS)


# CURRENTS AND ENERGY

def phase_run(zeros_on, ones_on, ones_off, zeros_off, peak=0.0):
    """A VDDL-off phase with a constant VDD current in each hold, and a bump of peak on top 50 us after VDDL
    falls. Currents in A, drawn from VDD (ngspice's i(vvdd) is their negative)."""
    us = 1e3
    zeros, ones = Vector(0, 0, 0, 1), Vector(255, 255, 1, 1)
    run_events = [Event(0.0, "isolated", zeros, True), Event(10.0, "held", zeros, True),
                  Event(10.0 + 2 * us, "held", ones, True), Event(10.0 + 4 * us, "vddl_off", ones, False),
                  Event(10.0 + 104 * us, "held_off", zeros, False), Event(10.0 + 106 * us, "vddl_on", zeros, True),
                  Event(10.0 + 107 * us, "recovery", Vector(0, 0, 0), True)]
    edges = [10.0 + 2 * us, 10.0 + 4 * us, 10.0 + 104 * us, 10.0 + 106 * us]
    time = numpy.union1d(numpy.arange(0, 10.0 + 107 * us + 10.0, 1.0), [edge - 0.001 for edge in edges])
    drawn = numpy.select([time < edge for edge in edges], [zeros_on, ones_on, ones_off, zeros_off], zeros_off)
    drawn = drawn + numpy.where(numpy.abs(time - (10.0 + 54 * us)) < 5.0, peak, 0.0)
    return run_events, {"time": time, "i(vvdd)": -drawn}


def test_vddl_off_takes_the_worse_held_vector_in_either_order():
    for zeros_added, ones_added in ((3e-9, 8e-9), (8e-9, 3e-9)):
        run_events, data = phase_run(10e-9, 20e-9, 20e-9 + ones_added, 10e-9 + zeros_added)
        added, peak = bench.vddl_off(run_events, data)
        assert added == pytest.approx(8e-9, rel=1e-6)


def test_vddl_off_keeps_the_sign_where_vddl_off_lowers_the_current():
    run_events, data = phase_run(10e-9, 20e-9, 18e-9, 9e-9)
    added, peak = bench.vddl_off(run_events, data)
    assert added == pytest.approx(-1e-9, rel=1e-6)
    assert peak == pytest.approx(-2e-9, rel=1e-6)


def test_vddl_off_peak_is_above_the_dc_value_with_vddl_on():
    run_events, data = phase_run(10e-9, 20e-9, 21e-9, 10e-9, peak=300e-9)
    _, peak = bench.vddl_off(run_events, data)
    assert peak == pytest.approx(301e-9, rel=1e-6)


def test_a_run_without_its_vddl_off_phase_fails():
    run_events, data = phase_run(10e-9, 20e-9, 21e-9, 10e-9)
    with pytest.raises(BenchError, match="no VDDL-off phase"):
        bench.vddl_off([event for event in run_events if event.phase != "held_off"], data)


def test_energy_of_a_known_current_per_addition():
    # 1 mA from VDD for 1 ns in each of two 10 ns additions: 1.8 pJ each; 0.1 mA from VDDL throughout
    run_events = [Event(0.0, "recovery", Vector(0, 0, 0), True), Event(10.0, "random", Vector(1, 0, 0), True),
                  Event(20.0, "random", Vector(2, 0, 0), True)]
    time = numpy.arange(0, 30.0001, 0.001)
    pulse = numpy.where(((time % 10.0) >= 0.5) & ((time % 10.0) < 1.5), 1e-3, 0.0)
    data = {"time": time, "i(vvdd)": -pulse, "i(vvddl)": numpy.full_like(time, -1e-4)}
    total, from_vdd, from_vddl = bench.energy(run_events, 30.0, data, 1.8, 1.2, dual=True)
    assert from_vdd == pytest.approx(1.8e-12, rel=2e-3)
    assert from_vddl == pytest.approx(1.2 * 1e-4 * 10e-9, rel=1e-6)
    assert total == pytest.approx(from_vdd + from_vddl)


def test_mean_needs_data_over_its_window():
    time = numpy.linspace(0, 10, 11)
    assert bench.mean(time, time, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(BenchError, match="no data"):
        bench.mean(time, time, 9.0, 11.0)


# INPUTS OF THE BENCH

def test_static_readings_must_all_be_there_and_be_numbers():
    log = "static 0 5e-09 0\nstatic 1 6e-09 1e-10\n"
    assert bench.read_static(log, 2) == [(5e-9, 0.0), (6e-9, 1e-10)]
    with pytest.raises(BenchError, match="not 0 to 2"):
        bench.read_static(log, 3)
    with pytest.raises(BenchError, match="garbled"):
        bench.read_static("static 0 5e-09 0\nstatic 1 6e-09x 0\n", 2)


def test_ports_other_than_a_columns_fail():
    single = [f"A[{bit}]" for bit in range(8)] + [f"B[{bit}]" for bit in range(8)] + ["CIN", "COUT"]
    single += [f"S[{bit}]" for bit in range(8)] + ["VDD", "VSS"]
    inputs, outputs = bench.port_sets("x", single, dual=False)
    assert len(inputs) == 17 and outputs[0] == "COUT"
    with pytest.raises(BenchError, match="dual-supply column"):
        bench.port_sets("x", single, dual=True)
    with pytest.raises(BenchError, match="single-supply column"):
        bench.port_sets("x", single[:-1], dual=False)


def test_events_of_a_dual_column():
    vectors = golden.bench_vectors("AFA6", 4, dual=True)
    run_events, stop = bench.events(vectors)
    phases = [event.phase for event in run_events]
    assert phases.count("vddl_off") == phases.count("held_off") == phases.count("vddl_on") == 1
    assert [event.vddl_on for event in run_events].count(False) == 2
    assert all(later.time > earlier.time for earlier, later in zip(run_events, run_events[1:]))
    off = phases.index("vddl_off")
    assert run_events[off + 1].time - run_events[off].time == bench.WATCH_US * 1e3
    assert stop == run_events[-1].time + bench.PERIOD_NS and phases[-64:] == ["random"] * 64
    waves = bench.waves(run_events, 1.8, 1.2)
    assert waves["VDDL"] == [(0.0, 1.2), (run_events[off].time, 1.2), (run_events[off].time + 1.0, 0.0),
                             (run_events[off + 2].time, 0.0), (run_events[off + 2].time + 1.0, 1.2)]
