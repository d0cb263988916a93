"""Logic bench measurements against traces and band tables with known answers."""

import math

import pytest

from tyrwake import logic

TRACE = """\
o 0.000 0 0 0 1 0 2 16 28 4 1
w 32.000 3 168
o 40.000 0 0 0 1 1 0 16 40 4 1
o 244.000 1 0 1 1 1 0 16 40 4 1
k 248.000
v 1248.000
o 1282.000 0 0 0 1 1 0 16 40 4 1
o 1590.000 1 0 1 1 1 0 16 40 4 1
r 1600.000 5 16
m 6253.000 250 1000.000000 250 1000.100000
e 6313.000
"""


# traces

def test_trace_fields():
    trace = logic.parse_trace(TRACE)
    assert len(trace.outputs) == 5
    assert trace.outputs[2] == (244.0, {"lock": 1, "cal_fail": 0, "cancel_req": 1, "ring_en": 1,
                                        "pump_en": 1, "preset": 0, "band": 16, "icp": 40,
                                        "nsel": 4, "bias_en": 1})
    assert trace.writes == [(32.0, 3, 168)]
    assert trace.reads == [(1600.0, 5, 16)]
    assert trace.anchors == [248.0]
    assert trace.triggers == [1248.0]
    assert trace.ends == [6313.0]


def test_trace_first_and_at():
    trace = logic.parse_trace(TRACE)
    assert trace.first("lock", 1) == 244.0
    assert trace.first("lock", 0, 1248.0) == 1282.0
    assert trace.first("lock", 0, 1300.0) == 1300.0
    assert trace.first("lock", 1, 1282.0) == 1590.0
    assert trace.first("lock", 1, 300.0, 1000.0) == 300.0
    assert trace.first("cal_fail", 1) is None
    assert trace.at(1281.9)["lock"] == 1
    assert trace.at(1282.0)["lock"] == 0
    with pytest.raises(ValueError):
        trace.at(-1.0)


def test_trace_first_finds_the_drop():
    trace = logic.parse_trace(TRACE)
    assert trace.first("lock", 0, 300.0) == 1282.0
    assert trace.ever("lock", 0, 300.0, 1282.0) is False
    assert trace.ever("lock", 0, 300.0, 1283.0) is True


@pytest.mark.parametrize("text", [
    "",
    "o 0.000 0 0 0 1 0 2 16 28 4\n",                 # a field short
    "o 0.000 0 0 0 1 0 2 16 X 4 1\n",                # unknown output
    "o nan 0 0 0 1 0 2 16 28 4 1\n",
    "o 5.0 0 0 0 1 0 2 16 28 4 1\no 4.0 0 0 0 1 0 2 16 28 4 1\n",
    "o 0.000 0 0 0 1 0 2 16 28 4 1\nq 1.0\n",
    "o 0.000 0 0 0 1 0 2 16 28 4 1\nm 6253.0 250 1000.0\n",
])
def test_trace_garbled_fails(text):
    with pytest.raises(ValueError):
        logic.parse_trace(text)


# frequency error

def test_frequency_error_sign_and_size():
    slow = (0.0, 250, 1000.0, 250, 1000.1)
    fast = (0.0, 250, 1000.0, 250, 999.9)
    assert logic.frequency_error_ppm(slow) == pytest.approx(-100.0, rel=1e-3)
    assert logic.frequency_error_ppm(fast) == pytest.approx(100.0, rel=1e-3)


def test_frequency_error_counts_edges():
    # one fdiv cycle more than ref over the same span is 4000 ppm at 250 cycles
    assert logic.frequency_error_ppm((0.0, 250, 1000.0, 251, 1000.0)) == pytest.approx(4000.0)


def test_frequency_error_needs_edges():
    with pytest.raises(ValueError):
        logic.frequency_error_ppm((0.0, 1, 4.0, 250, 1000.0))
    with pytest.raises(ValueError):
        logic.frequency_error_ppm((0.0, 250, 1000.0, 250, 0.0))


# band tables

def one_band(low, high, vdd=0.7, ks=0.0):
    return logic.Bands([low] * 32, [high] * 32, vdd, ks)


def test_counts_and_lock_point():
    bands = one_band(0.98 * 5e9, 1.02 * 5e9)
    assert bands.count(0, 0.3, 20) == pytest.approx(1024 * 0.98)
    assert bands.count(0, 0.7, 20) == pytest.approx(1024 * 1.02)
    assert bands.lock_point(0, 20) == pytest.approx(0.5)
    # at N = 16 the same band runs 25 % fast against 4.0 GHz
    assert bands.lock_point(0, 16) == pytest.approx((1024 - 1024 * 0.98 * 1.25) / (1024 * 0.04 * 1.25))


def test_supply_moves_the_band():
    bands = one_band(0.98 * 5e9, 1.02 * 5e9, vdd=0.7, ks=4e9)
    # 50 mV low takes 200 MHz off, and the window shrinks with the supply
    low = bands.frequency(0, 0.3 * 0.65, 0.65)
    assert low == pytest.approx(0.98 * 5e9 - 0.015 * 0.04 * 5e9 / 0.28 - 200e6)
    assert bands.lock_point(0, 20, 0.65) > 1


def test_trim_constant_gives_the_nominal_gain():
    # N = 18 and 1 GHz/V at 0.7 V: g_c * Icp * R must come to 0.9 V
    span = 1e9 * 0.4 * 0.7 * logic.COUNT_CYCLES / (18 * logic.FREF)
    code = logic.expected_code(span)
    volts = code * logic.GC * logic.PUMP_UNIT * 0.7
    assert abs(volts - 0.9) < 0.5 * logic.GC * logic.PUMP_UNIT * 0.7
    assert code == 28


def test_trim_code_clips_and_rounds():
    assert logic.expected_code(logic.TRIM_K / 40.4) == 40
    assert logic.expected_code(logic.TRIM_K / 40.6) == 41
    assert logic.expected_code(logic.TRIM_K / 5) == 14
    assert logic.expected_code(logic.TRIM_K / 200) == 63
    with pytest.raises(ValueError):
        logic.expected_code(0)


def test_band_fits_prefers_the_middle_in_either_order():
    target = 20 * logic.FREF
    span = 0.045

    def table(first, second):
        # band 3 puts the target at x = first, band 4 at x = second
        low = [10e9] * 32
        low[3] = target / (1 + first * span)
        low[4] = target / (1 + second * span)
        return logic.Bands(low, [f * (1 + span) for f in low], 0.7, 0.0)

    for near, far in ((3, 4), (4, 3)):
        x = {near: 0.2, far: 0.9}
        bands = table(x[3], x[4])
        assert bands.lock_point(near, 20) == pytest.approx(0.2)
        assert logic.band_fits(bands, near, 20) is None
        assert "nearer the middle" in logic.band_fits(bands, far, 20)


def test_band_fits_refuses_a_band_without_the_target():
    bands = one_band(1.05 * 5e9, 1.09 * 5e9)
    assert "does not hold" in logic.band_fits(bands, 0, 20)
    assert logic.holding_bands(bands, 20) == []


def test_case_tables_are_what_their_names_say():
    assert logic.holding_bands(logic.only_band(0, 20).bands, 20) == [0]
    assert logic.holding_bands(logic.only_band(31, 16).bands, 16) == [31]
    assert logic.holding_bands(logic.out_of_range().bands, 20) == []
    ripple = logic.edge_ripple()
    x = ripple.bands.lock_point(12, 20)
    assert 0.7 * (0.3 + 0.4 * x) - 0.21 == pytest.approx(0.005, abs=1e-6)
    assert math.isclose(logic.centred(16).lock_point(16, 20), 0.5)


# case runner

class FixedTrace:
    name = "fixed"

    def __init__(self, text):
        self.text = text
        self.runs = []

    def run(self, case):
        self.runs.append(case.name)
        return logic.parse_trace(self.text)


def test_run_cases_keeps_each_cases_cpu():
    engine = FixedTrace(TRACE)
    cpu = {}
    results = logic.run_cases(engine, ["phase_step", "edge_ripple"], cpu)
    assert sorted(engine.runs) == ["edge_ripple", "phase_step"]
    assert list(results) == ["phase_step", "edge_ripple"]
    assert set(cpu) == {"phase_step", "edge_ripple"}
    assert all(seconds >= 0 for seconds in cpu.values())
    # the fixed trace holds no phase step, so that case must fail
    assert results["phase_step"]


def test_run_cases_flags_a_run_without_its_end():
    unended = "\n".join(line for line in TRACE.splitlines() if not line.startswith("e "))
    results = logic.run_cases(FixedTrace(unended), ["edge_ripple"])
    assert "the run stopped before the script's end" in results["edge_ripple"]
    with pytest.raises(ValueError):
        logic.run_cases(FixedTrace(TRACE), ["no_such_case"])


# the sequencer's rules replayed on a trace

def closing_trace(lock_edge, window_edge=12, end_edge=80):
    """Outputs and window samples of one closing that enters at edge 10, on 4 ns edges."""
    def time(edge):
        return 4 * edge + 2

    lines = ["o 0.000 0 0 0 1 0 2 16 28 4 1",
             f"o {time(10)}.000 0 0 0 1 1 0 16 28 4 1",
             f"i {time(window_edge)}.000 1 0 0",
             f"o {time(lock_edge)}.000 1 0 1 1 1 0 16 28 4 1",
             f"e {time(end_edge)}.000"]
    return logic.parse_trace("\n".join(lines) + "\n")


def test_audit_takes_lock_after_32_cycles_seen():
    # seen from edge 12, the 32nd at 43, and the lock flop one edge later
    audit = logic.Audit(closing_trace(44))
    assert audit.failures == []
    assert len(audit.closings) == 1
    closing = audit.closings[0]
    assert closing.locks == [closing.entry + 34]
    assert closing.outcome == "open"


@pytest.mark.parametrize("edge", [43, 45])
def test_audit_refuses_a_lock_one_edge_off(edge):
    assert logic.Audit(closing_trace(edge)).failures


def test_audit_times_out_a_closing_without_window():
    lines = ["o 0.000 0 0 0 1 0 2 16 28 4 1", "o 42.000 0 0 0 1 1 0 16 28 4 1",
             f"o {42 + 4 * 1024}.000 0 0 0 1 0 2 16 28 4 1", f"e {42 + 4 * 1100}.000"]
    audit = logic.Audit(logic.parse_trace("\n".join(lines) + "\n"))
    assert audit.failures == []
    closing = audit.closings[0]
    assert (closing.end - closing.entry, closing.cause, closing.outcome) == (1024, "timeout", "rerun")


def test_trace_reads_window_samples():
    trace = logic.parse_trace("o 0.000 0 0 0 1 0 2 16 28 4 1\ni 6.000 1 0 1\n")
    assert trace.inputs == [(6.0, (1, 0, 1))]
    with pytest.raises(ValueError):
        logic.parse_trace("o 0.000 0 0 0 1 0 2 16 28 4 1\ni 6.000 2 0 1\n")


def test_search_plan_follows_the_comparators():
    assert logic.calibration_plan(logic.centred(16), 20) == logic.Plan([16], [16], 16, False)
    plan = logic.calibration_plan(logic.only_band(0, 20).bands, 20)
    assert (plan.trials, plan.measured, plan.band) == ([16, 8, 4, 2, 1, 0], [0], 0)


def test_plan_refuses_a_lock_point_on_a_decision():
    span = 0.045
    bands = logic.Bands.geometric(20 * logic.FREF / (1 + 0.25 * span) / 0.975 ** 16, span=span)
    with pytest.raises(logic.SetupError):
        logic.calibration_plan(bands, 20)


def test_rtl_trim_constant():
    text = (logic.RTL / "tyrwake_ctrl.sv").read_text()
    assert f"parameter int TRIM_K = {logic.TRIM_K_RTL}" in text
    assert int(logic.TRIM_K) == logic.TRIM_K_RTL


def test_rtl_wait_after_reset():
    text = (logic.RTL / "tyrwake_seq.sv").read_text()
    assert f"parameter int T_POWERUP   = {logic.T_POWERUP}," in text
    host = (logic.BENCH / "host.sv").read_text()
    assert f"release_cycle = {logic.RESET_CYCLES};" in host


def test_rounding_case_needs_rounding():
    # every span the logic can read in cold_n20 gives a quotient from 14.5 to 15
    case = logic.CASES[0]()
    plan = logic.calibration_plan(case.bands, 20)
    span = case.bands.count(plan.band, 0.7, 20) - case.bands.count(plan.band, 0.3, 20)
    for read in range(math.floor(span) - 1, math.ceil(span) + 2):
        assert 14.5 < logic.TRIM_K_RTL / read < 15
