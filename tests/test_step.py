import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from conftest import DEAD_TIME, VDD, Plan, dense_mean
from crestmeas import MeasureError
from crestmeas.figures import measure

ROOT = Path(__file__).resolve().parents[1]

REFRESH = 0.2e-6
STEP_UP = 1.0e-6
STEP_DOWN = 3.0e-6
STOP = 5.0e-6


def figures_of(report):
    values = {}
    for line in report.lines:
        if not line.startswith("#"):
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values


def step_run(tau_up=0.1e-6, tau_down=0.15e-6, height=VDD, stop=STOP, refresh=True, step_down=True,
             second_up=None, seed=5):
    """One stage's refresh, step up and step down, with the answers of both steps.

    The plan knows stage 3's pins, which the step bench calls ser and par.
    """
    plan = Plan()
    if refresh:
        plan.step("par3", REFRESH, 0.0, 0.05e-6, release=False)
    plan.step("ser3", STEP_UP, height, tau_up)
    if second_up is not None:
        plan.edge("ser3", second_up - DEAD_TIME, False)
        plan.step("ser3", second_up, height, tau_up, release=False)
    if step_down:
        plan.step("par3", STEP_DOWN, 0.0, tau_down)
    time = plan.time_axis(stop, seed)
    vectors = {
        "v(vdd)": np.full_like(time, VDD),
        "v(ser)": plan.pin("ser3", time),
        "v(par)": plan.pin("par3", time),
        "v(out)": plan.out(time),
    }

    # answers as the staircase fixture finds them, on a dense grid
    edges = [REFRESH, STEP_UP, STEP_DOWN]
    ends = [STEP_UP - DEAD_TIME, STEP_DOWN - DEAD_TIME, stop]
    levels = [dense_mean(plan.out, end - 100e-9, end) for end in ends]
    settle = []
    for index in (1, 2):
        band = 0.01 * abs(levels[index] - levels[index - 1])
        t = np.linspace(edges[index], ends[index], 200001)
        outside = np.nonzero(np.abs(plan.out(t) - levels[index]) > band)[0]
        settle.append(t[outside[-1]] - edges[index] if len(outside) else 0.0)
    return time, vectors, types.SimpleNamespace(levels=levels, settle=settle)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "crestmeas", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def written(tmp_path, synth, binary=True, **options):
    time, vectors, answers = step_run(**options)
    return synth.write_run(tmp_path / "run", "step", time, vectors, binary=binary), answers


# known answers

@pytest.mark.parametrize("binary", [True, False])
def test_step_known_answers(tmp_path, synth, binary):
    folder, answers = written(tmp_path, synth, binary=binary)
    values = figures_of(measure("step", str(folder)))
    up, down = answers.settle
    assert values["settle_up_us"] == pytest.approx(up * 1e6, abs=2e-3)
    assert values["settle_down_us"] == pytest.approx(down * 1e6, abs=2e-3)
    assert values["settle_us"] == pytest.approx(down * 1e6, abs=2e-3)

    # About 4.6 time constants each. The release bump and the slow tail of the
    # fixture move this by up to 7%, an edge swap or a factor of 2 by far more.
    assert values["settle_up_us"] == pytest.approx(0.1 * np.log(100), rel=0.1)
    assert values["settle_down_us"] == pytest.approx(0.15 * np.log(100), rel=0.1)

    levels = answers.levels
    assert values["step_up_v"] == pytest.approx(levels[1] - levels[0], abs=1e-5)
    assert values["step_down_v"] == pytest.approx(levels[1] - levels[2], abs=1e-5)
    assert values["step_up_v"] == pytest.approx(VDD, abs=0.01)
    assert values["step_down_v"] == pytest.approx(VDD, abs=0.01)


@pytest.mark.parametrize("tau_up, tau_down, worst", [(0.2e-6, 0.1e-6, "up"), (0.1e-6, 0.2e-6, "down")])
def test_step_worst_either_order(tmp_path, synth, tau_up, tau_down, worst):
    folder, answers = written(tmp_path, synth, tau_up=tau_up, tau_down=tau_down)
    values = figures_of(measure("step", str(folder)))
    slow = answers.settle[0] if worst == "up" else answers.settle[1]
    assert max(answers.settle) == slow
    assert slow > 1.5 * min(answers.settle)
    assert values["settle_us"] == pytest.approx(slow * 1e6, abs=2e-3)
    assert values[f"settle_{worst}_us"] == pytest.approx(values["settle_us"])


def test_step_cli(tmp_path, synth):
    folder, answers = written(tmp_path, synth)
    result = run_cli("step", "--dir", str(folder))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_us", "settle_up_us", "settle_down_us", "step_up_v", "step_down_v"]
    value = float(result.stdout.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(max(answers.settle) * 1e6, abs=2e-3)


# missing and garbled runs

def test_step_missing_run_fails(tmp_path):
    result = run_cli("step", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "step.raw not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("vector", ["v(out)", "v(ser)", "v(par)", "v(vdd)"])
def test_step_missing_vector_fails(tmp_path, synth, vector):
    time, vectors, _ = step_run()
    del vectors[vector]
    folder = synth.write_run(tmp_path / "run", "step", time, vectors)
    with pytest.raises(MeasureError, match=rf"'{vector[2:-1]}' is missing"):
        measure("step", str(folder))


@pytest.mark.parametrize("binary", [True, False])
def test_step_truncated_file_fails(tmp_path, synth, binary):
    folder, _ = written(tmp_path, synth, binary=binary)
    raw = folder / "step.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 4000])
    with pytest.raises(MeasureError, match="truncated"):
        measure("step", str(folder))
    result = run_cli("step", "--dir", str(folder))
    assert result.returncode != 0 and " = " not in result.stdout


def test_step_garbled_ascii_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth, binary=False)
    raw = folder / "step.raw"
    text = raw.read_text()
    position = text.index("Values:") + 200
    raw.write_text(text[:position] + "x#" + text[position + 2:])
    with pytest.raises(MeasureError, match="not a number"):
        measure("step", str(folder))


def test_step_garbled_binary_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth)
    raw = folder / "step.raw"
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 5 * 40:start + 5 * 40 + 8] = b"\xff" * 8
    raw.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="non-finite"):
        measure("step", str(folder))


# runs that are not one step up and down

def test_step_run_cut_short_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth, stop=STEP_DOWN + 50e-9)
    with pytest.raises(MeasureError, match="slot after par rising at 3.0000 us is shorter than 100 ns"):
        measure("step", str(folder))


def test_step_without_refresh_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth, refresh=False)
    with pytest.raises(MeasureError, match="no parallel refresh"):
        measure("step", str(folder))


def test_step_without_step_down_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth, step_down=False)
    with pytest.raises(MeasureError, match="never steps down"):
        measure("step", str(folder))


def test_step_second_series_edge_fails(tmp_path, synth):
    folder, _ = written(tmp_path, synth, second_up=2.0e-6)
    with pytest.raises(MeasureError, match="ser rising at 2.0000 us, expected par"):
        measure("step", str(folder))


def test_stage_that_does_not_lift_fails(tmp_path, synth):
    # A stuck stage still settles, so its settling time alone would pass.
    folder, _ = written(tmp_path, synth, height=0.3)
    with pytest.raises(MeasureError, match=r"out settles at 0\.2\d+ V after ser rising at 1\.0000 us"):
        measure("step", str(folder))
