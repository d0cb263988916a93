import csv
import json

import pytest

from tyrwake import wires2x

LIMITS = """
[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "power"
figure = "spur.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 6
unit = "MHz"

[[spec]]
name = "lock_phase"
figure = "loop.phase_error_ps"
max = 20
unit = "ps"

[[spec]]
name = "gain_stretch"
figure = "spur.cancel_gain_db"
min = 12
unit = "dB"
stretch = true
"""

CONFIG = 'include = "signoff/tyrwake.limits.toml"\nname = "tyrwake"\n'

CALIBRATION = "# corner {corner}, N = 20, band {band}, vctrl 0.3979 V, Kvco {kvco} GHz/V, icp code {code}, calibration CPU 25 s\n"


def write_values(path, entries):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(entries)


def write_log(folder, bench, place, text):
    path = folder / "spec" / bench / place / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "tyrwake.limits.toml").write_text(LIMITS)
    (root / "signoff" / "tyrwake.toml").write_text(CONFIG)

    # 1x report
    base = tmp_path / "base" / "build" / "signoff" / "tyrwake"
    base.mkdir(parents=True)
    (base / "report.json").write_text("{}")
    entries = []
    for corner in wires2x.CORNERS:
        entries += [("spur", corner, -60.0, "dBc", "schematic"),
                    ("bandwidth_low", corner, 9.0, "MHz", "model"),
                    ("lock_phase", corner, 3.0, "ps", "schematic"),
                    ("gain_stretch", corner, 10.0, "dB", "schematic")]
        write_log(base, "loop", corner, CALIBRATION.format(corner=corner, band=11, kvco=1.356,
                                                           code=23) + "phase_error_ps = 3\n")
        write_log(base, "bands", corner, "fmin_ghz = 2.9\nfmax_ghz = 7.7\n")
    entries.append(("power", "tt", 3.0, "mW", "schematic"))
    write_values(base / "spec" / "values.csv", entries)

    # 2x runs: spur tt done, spur ss failed, spur ff not run, loop tt done, model tt done with a
    # missed row (signoff sim exits 1 then too), model ss and ff never started
    out = root / "build" / "wires2x"
    runs = {
        ("spur", "tt"): {"status": "done", "returncode": 0, "wall_s": 10.0, "cpu_s": 9.5},
        ("spur", "ss"): {"status": "failed", "returncode": 1, "wall_s": 5.0, "cpu_s": 4.0},
        ("spur", "ff"): {"status": "not run", "reason": "would end after 03:40 UTC"},
        ("loop", "tt"): {"status": "done", "returncode": 0, "wall_s": 20.0, "cpu_s": 19.0},
        ("model", "tt"): {"status": "failed", "returncode": 1, "wall_s": 8.0, "cpu_s": 7.5},
    }
    for (bench, corner), record in runs.items():
        record.update(bench=bench, corner=corner, commit="abc1234",
                      command=f"signoff sim signoff/tyrwake.toml {bench} --corner {corner} "
                              f"--at cwire=0.3e-15 --out {root}/build/wires2x/{bench}_{corner}")
        wires2x.save(out / f"{bench}_{corner}.json", record)
    write_values(out / "spur_tt" / "spec" / "values.csv",
                 [("spur", "tt_cwire_3e-16", -30.0, "dBc", "schematic"),
                  ("power", "tt_cwire_3e-16", 3.5, "mW", "schematic"),
                  ("gain_stretch", "tt_cwire_3e-16", 11.0, "dB", "schematic")])
    write_log(out / "spur_tt", "spur", "tt_cwire_3e-16", "spur_dbc = -30\npower_mw = 3.5\n")
    write_log(out / "loop_tt", "loop", "tt_cwire_3e-16",
              CALIBRATION.format(corner="tt", band=12, kvco=1.30, code=70)
              + "phase_error_ps = 4.5\n")

    write_values(out / "model_tt" / "spec" / "values.csv",
                 [("bandwidth_low", "tt cwire=3e-16", 5.5, "MHz", "schematic")])
    (out / "model_tt.log").write_text(
        "row bandwidth_low, missed on the schematic: 5.5 MHz (at least 6) at tt cwire=3e-16\n")

    doc = root / "doc"
    lines = wires2x.write_documents(out, base / "report.json", doc, label="the synthetic report",
                                    root=root)
    return {"lines": lines, "doc": doc, "root": root}


def test_margin_is_distance_inside_the_limit():
    assert wires2x.margin("max", 4.0, 3.5) == pytest.approx(0.5)
    assert wires2x.margin("max", -35.0, -30.0) == pytest.approx(-5.0)
    assert wires2x.margin("min", 6.0, 9.0) == pytest.approx(3.0)
    assert wires2x.margin("min", 6.0, 5.0) == pytest.approx(-1.0)
    assert wires2x.margin("max", 0.0, 0.0) == 0.0
    assert wires2x.margin("min", 1.0, None) is None


def test_every_row_and_corner_is_kept(project):
    lines = project["lines"]
    keys = [(line["row"], line["corner"]) for line in lines]
    assert len(keys) == 4 * 3 + 1
    assert ("power", "tt") in keys and ("power", "ss") not in keys


def test_figures_and_margins(project):
    found = {(line["row"], line["corner"]): line for line in project["lines"]}
    spur = found[("spur", "tt")]
    assert spur["figure_1x"] == -60.0 and spur["figure_2x"] == -30.0
    assert spur["margin_1x"] == pytest.approx(25.0)
    assert spur["margin_2x"] == pytest.approx(-5.0)
    assert spur["moved"] == pytest.approx(-30.0)
    assert wires2x.verdict(spur) == "fails"
    assert wires2x.verdict(found[("power", "tt")]) == "met"
    assert found[("lock_phase", "tt")]["figure_2x"] == 4.5


def test_missing_rows_carry_their_reason(project):
    found = {(line["row"], line["corner"]): line for line in project["lines"]}
    assert wires2x.verdict(found[("spur", "ss")]) == "missing"
    assert found[("spur", "ss")]["reason"] == "signoff sim exited 1"
    assert found[("spur", "ff")]["reason"] == "would end after 03:40 UTC"
    assert found[("bandwidth_low", "ss")]["reason"] == "not started"


def test_a_missed_row_is_a_finished_run(project):
    found = {(line["row"], line["corner"]): line for line in project["lines"]}
    line = found[("bandwidth_low", "tt")]
    assert line["figure_2x"] == 5.5 and line["state"] == "done"
    assert wires2x.verdict(line) == "fails"
    text = (project["doc"] / "wires2x.md").read_text()
    assert "| model | tt | done, bandwidth_low missed (exit 1) |" in text
    assert "bandwidth_low at tt would fail after layout" in text


def test_csv(project):
    text = (project["doc"] / "wires2x.csv").read_text()
    assert text.startswith("# generated by python3 -m tyrwake.wires2x")
    assert "# 1x: the synthetic report" in text
    assert "# 2x run spur tt: done, commit abc1234" in text
    assert str(project["root"]) not in text
    table = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert len(table) == 13
    spur = next(entry for entry in table if entry["row"] == "spur" and entry["corner"] == "tt")
    assert spur["kind"] == "max" and spur["limit"] == "-35"
    assert spur["figure_1x"] == "-60" and spur["figure_2x"] == "-30"
    assert spur["margin_1x"] == "25" and spur["margin_2x"] == "-5"
    assert spur["status_2x"] == "fails"
    failed = next(entry for entry in table if entry["row"] == "spur" and entry["corner"] == "ss")
    assert failed["figure_2x"] == "" and failed["status_2x"] == "missing"
    assert failed["note"] == "signoff sim exited 1"


def test_markdown(project):
    text = (project["doc"] / "wires2x.md").read_text()
    assert text.startswith("<!-- generated by python3 -m tyrwake.wires2x")
    assert "spur at tt would fail after layout" in text
    assert "gain_stretch at tt would fail" not in text
    assert "Stretch rows below their goal at 2x (they gate nothing): gain_stretch at tt" in text
    assert "| spur | tt | at most -35 | -60 | -30 | dBc | 25 | -5 | -30 | fails | schematic |" in text
    assert "missing: signoff sim exited 1" in text
    assert "| tt | 11 | 12 | 0.3979 | 0.3979 | 1.356 | 1.3 | 23 | 70 |" in text
    assert "code 70 at tt" in text
    assert "| spur | ff | not run (would end after 03:40 UTC) |" in text


def test_a_run_that_cannot_end_in_time_is_not_started(tmp_path, monkeypatch):
    def refuse(*_):
        raise AssertionError("no run may start")

    monkeypatch.setattr(wires2x, "run_one", refuse)
    written = []
    deadline = wires2x.utc_now()
    wires2x.schedule(["bands", "loop"], ["tt"], tmp_path, [0], deadline,
                     lambda: written.append(True))
    runs = wires2x.load_runs(tmp_path)
    assert set(runs) == {("bands", "tt"), ("loop", "tt")}
    assert all(record["status"] == "not run" for record in runs.values())
    assert "would end after" in runs[("loop", "tt")]["reason"]
