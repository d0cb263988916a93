"""Judging the crossing runs on made-up figures."""

import math

import pytest

from tyrwake import crossings, spice
from tyrwake.crossings import Run, Target, judge

T_PRE = Target("phasegen", "phasegen.t_pre_ps", 180, 300, "ps", "phasegen block note, Timing")
MARGIN = Target("phasegen", "phasegen.t_pre_ps - lockwin.t_win_ps", 50, None, "ps",
                "phasegen block note, Timing")
RECORDED = Target("phasegen", "phasegen.slot1_ps", None, None, "ps", "phasegen block note")


def runs(**figures):
    return {bench: Run(values) for bench, values in figures.items()}


# single figures

@pytest.mark.parametrize("value", [180.0, 248.4, 300.0])
def test_inside_the_range_passes(value):
    verdict = judge(T_PRE, runs(phasegen={"t_pre_ps": value}))
    assert (verdict.status, verdict.value) == ("pass", value)


@pytest.mark.parametrize("value, reason", [(179.9, "under 180"), (300.1, "over 300"),
                                           (90.0, "under 180"), (600.0, "over 300")])
def test_just_outside_either_end_fails(value, reason):
    verdict = judge(T_PRE, runs(phasegen={"t_pre_ps": value}))
    assert verdict.status == "fail"
    assert verdict.reason == reason


def test_one_sided_limits():
    settle = Target("filter", "filter.settle_ns", None, 20, "ns", "")
    assert judge(settle, runs(filter={"settle_ns": 19.9})).status == "pass"
    assert judge(settle, runs(filter={"settle_ns": 20.1})).status == "fail"
    assert judge(settle, runs(filter={"settle_ns": -40.0})).status == "pass"


def test_an_exact_target_takes_nothing_else():
    found = Target("pfd", "pfd.op_found", 1, 1, "", "")
    assert judge(found, runs(pfd={"op_found": 1.0})).status == "pass"
    assert judge(found, runs(pfd={"op_found": 0.0})).status == "fail"


# missing and broken input

def test_a_missing_figure_fails():
    verdict = judge(T_PRE, runs(phasegen={"slot1_ps": 835.3}))
    assert verdict.status == "fail"
    assert "t_pre_ps" in verdict.reason


def test_a_garbled_figure_fails():
    printed = spice.figures("t_pre_ps = 24x8.4\nslot1_ps = 835.3\n")
    assert judge(T_PRE, {"phasegen": Run(printed)}).status == "fail"
    assert judge(T_PRE, runs(phasegen={"t_pre_ps": math.nan})).status == "fail"


def test_an_errored_run_fails_even_with_figures():
    failed = {"phasegen": Run({"t_pre_ps": 248.4}, error="phasegen.sp: Timestep too small")}
    verdict = judge(T_PRE, failed)
    assert verdict.status == "fail"
    assert "phasegen bench failed" in verdict.reason


def test_a_bench_not_run_is_not_judged():
    assert judge(T_PRE, {}).status == "not run"


def test_a_row_without_limits_is_printed_not_judged():
    assert judge(RECORDED, runs(phasegen={"slot1_ps": 835.3})).status == "no target"
    failed = {"phasegen": Run({}, error="stopped")}
    assert judge(RECORDED, failed).status == "no target"


# rows that combine benches

def test_a_difference_keeps_its_sign():
    good = judge(MARGIN, runs(phasegen={"t_pre_ps": 250.0}, lockwin={"t_win_ps": 150.0}))
    swapped = judge(MARGIN, runs(phasegen={"t_pre_ps": 150.0}, lockwin={"t_win_ps": 250.0}))
    assert (good.status, good.value) == ("pass", pytest.approx(100.0))
    assert (swapped.status, swapped.value) == ("fail", pytest.approx(-100.0))


def test_a_sum_of_three_benches():
    total = Target("phasegen", "phasegen.t_pre_ps + lockwin.t_win_ps + pfd.reset_delay_ps",
                   None, 950, "ps", "")
    figures = runs(phasegen={"t_pre_ps": 248.4}, lockwin={"t_win_ps": 135.7},
                   pfd={"reset_delay_ps": 54.9})
    assert judge(total, figures).value == pytest.approx(439.0)
    figures["pfd"] = Run({}, error="no convergence")
    assert judge(total, figures).status == "fail"
    del figures["pfd"]
    assert judge(total, figures).status == "not run"


@pytest.mark.parametrize("formula", ["phasegen t_pre_ps", "a.x b.y", "a.x -", "", "a.x * b.y"])
def test_a_formula_that_cannot_be_read_raises(formula):
    with pytest.raises(ValueError):
        crossings.terms(formula)


def test_every_target_names_a_bench_that_runs():
    for target in crossings.TARGETS:
        for _, bench, _ in crossings.terms(target.formula):
            assert bench in crossings.BENCHES
        if target.low is not None and target.high is not None:
            assert target.low <= target.high
        assert target.source


# runs and the document

def test_a_simulation_error_becomes_a_failed_run(tmp_path, monkeypatch):
    def stalled(deck, folder, timeout=None):
        raise spice.SimulationError(f"{deck}: doAnalyses: TRAN: Timestep too small")

    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "run_timed", stalled)
    run = crossings.run_one("filter", "slow_cold")
    assert run.error == "filter.sp: doAnalyses: TRAN: Timestep too small"
    assert run.figures == {}
    assert (tmp_path / "slow_cold" / "filter" / "corner.inc").read_text().startswith("* slow_cold")


def test_a_finished_run_gives_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "run_timed",
                        lambda deck, folder, timeout=None: ("t_pre_ps = 336.8\nrun_complete\n", 51.0))
    run = crossings.run_one("phasegen", "slow_cold")
    assert (run.error, run.figures, run.cpu_s) == (None, {"t_pre_ps": 336.8}, 51.0)
    header = (tmp_path / "slow_cold" / "phasegen" / "corner.inc").read_text()
    assert ".temp -40" in header and ".param vdd=0.665" in header


def test_the_document_lists_failures_and_what_was_not_run():
    results = {"slow_cold": {"phasegen": Run({"t_pre_ps": 168.3, "t_pre_less_win_ps": 4.5},
                                             cpu_s=51.0),
                             "filter": Run({}, error="filter.sp: Timestep too small", cpu_s=2.0)},
               "fast_hot": {"phasegen": Run({"t_pre_ps": 248.4, "t_pre_less_win_ps": 112.8},
                                            cpu_s=44.0)}}
    text = crossings.document(results, ["slow_cold", "fast_hot"], ["phasegen", "filter"],
                              "python3 -m tyrwake.crossings")
    first = text.splitlines()[0]
    assert "Generated" in first and "tyrwake/crossings.py" in first
    assert "`python3 -m tyrwake.crossings`" in first
    assert "| phasegen | phasegen t_pre_less_win_ps | at least 50 ps | phasegen block note, Timing " \
           "| 4.5 fail | 112.8 pass |" in text
    assert "| phasegen | phasegen t_pre_ps | none | phasegen block note, Measured figures " \
           "| 168.3 | 248.4 |" in text
    assert "- filter at slow_cold: filter.sp: Timestep too small" in text
    assert "- slow_cold: phasegen t_pre_less_win_ps = 4.5 ps, target at least 50 ps (under 50)." in text
    assert "- filter at fast_hot" in text
    assert "| filter | 2 |  |" in text


def test_a_saved_run_is_taken_only_while_its_inputs_stand(tmp_path, monkeypatch):
    calls = []

    def finished(deck, folder, timeout=None):
        calls.append(deck)
        return "t_pre_ps = 426.3\nrun_complete\n", 40.0

    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "run_timed", finished)
    first = crossings.run_one("phasegen", "slow_cold")
    again = crossings.run_one("phasegen", "slow_cold", keep=True)
    assert len(calls) == 1
    assert (again.figures, again.error, again.cpu_s) == (first.figures, None, 40.0)

    monkeypatch.setattr(crossings, "stamp", lambda bench, crossing: "other inputs")
    crossings.run_one("phasegen", "slow_cold", keep=True)
    assert len(calls) == 2


def test_a_saved_failure_stays_a_failure(tmp_path, monkeypatch):
    def stalled(deck, folder, timeout=None):
        raise spice.SimulationError(f"{deck}: timestep too small")

    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "run_timed", stalled)
    crossings.run_one("filter", "slow_cold")
    monkeypatch.setattr(spice, "run_timed", lambda *args, **kwargs: pytest.fail("ran again"))
    kept = crossings.run_one("filter", "slow_cold", keep=True)
    assert kept.error == "filter.sp: timestep too small"
    assert kept.figures == {}


def test_a_stall_names_its_node_from_the_log(tmp_path, monkeypatch):
    def stalled(deck, folder, timeout=None):
        (folder / "filter.log").write_text(
            "Error: Transient op failed, timestep too small\n"
            "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ref\"\n")
        raise spice.SimulationError(f"{deck}: timestep too small")

    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "run_timed", stalled)
    run = crossings.run_one("filter", "slow_cold")
    assert run.error == ('filter.sp: timestep too small (doAnalyses: TRAN:  Timestep too small; '
                         'initial timepoint: trouble with node "ref")')


# the reference delay and the lock window share one cell

def instances(path, cell):
    return [line.split()[0] for line in (spice.ROOT / path).read_text().splitlines()
            if line.lower().startswith("x") and line.split()[-1] == cell]


def test_phasegen_takes_ref_through_two_of_the_lock_windows_cells():
    assert len(instances("ip/phasegen.sp", "windelay")) == 2
    assert len(instances("ip/lockwin.sp", "windelay")) == 2
    defined = [path.name for path in (spice.ROOT / "ip").glob("*.sp")
               if ".subckt windelay " in path.read_text().lower()]
    assert defined == ["windelay.sp"]


def test_every_deck_with_phasegen_or_lockwin_includes_the_cell_first():
    for deck in sorted((spice.ROOT / "bench").glob("*.sp")):
        includes = [line.split()[1] for line in deck.read_text().splitlines()
                    if line.lower().startswith(".include ip/")]
        users = [name for name in ("ip/phasegen.sp", "ip/lockwin.sp") if name in includes]
        if users:
            assert "ip/windelay.sp" in includes, deck.name
            assert includes.index("ip/windelay.sp") < min(includes.index(name) for name in users)
