"""The model bench's own parts: its parsing, its decks, the code-1 staircase and the model itself."""

import re

import numpy as np
import pytest

from crestmeas import MeasureError
from crestmeas import modelbench
from crestmeas.figures import Staircase, cycle_order, measure_staircase
from crestmeas.rawfile import read_raw

SUFFIXES = {"u": 1e-6, "n": 1e-9, "p": 1e-12}


# phase sources as ngspice would read them

def evaluate(expression, scope):
    text = expression.strip("{}")
    text = re.sub(r"(\d+(?:\.\d*)?)([unp])\b", lambda m: f"({m[1]}*{SUFFIXES[m[2]]})", text)
    return eval(text, {}, dict(scope))


def deck_scope(lines):
    scope = {"vdd": 1.8}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                scope[name] = evaluate(value, scope)
    return scope


def pwl_edges(line, scope):
    """Rising and falling mid-supply crossings of one PWL source over its first period."""
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [evaluate(word, scope) for word in points[0::2]]
    levels = [evaluate(word, scope) for word in points[1::2]]
    rises = [t for (t, a), (_, b) in zip(zip(times, levels), zip(times[1:], levels[1:])) if a < 0.9 <= b]
    falls = [t for (t, a), (_, b) in zip(zip(times, levels), zip(times[1:], levels[1:])) if a >= 0.9 > b]
    return rises, falls


def sources(lines):
    return {line.split()[0].lower(): line for line in lines if re.match(r"(?i)v(ser|par|dis)\d?\s", line)}


def test_code_3_deck_keeps_the_staircase_phases():
    original = sources(modelbench.deck_lines(modelbench.STAIRCASE_DECK))
    generated = modelbench.staircase_deck(3, 50e3)
    assert sources(generated) == original
    assert deck_scope(generated)["tstep"] == pytest.approx(1 / 50e3 / 6, rel=1e-6)

    faster = deck_scope(modelbench.staircase_deck(3, 80e3))
    assert faster["tstep"] == pytest.approx(1 / 80e3 / 6, rel=1e-6)
    assert faster["tstop"] == pytest.approx(faster["tc0"] + 18 * faster["tstep"] + 0.5e-6)


def test_code_3_generated_phases_match_the_staircase_bench():
    lines = modelbench.deck_lines(modelbench.STAIRCASE_DECK)
    scope = deck_scope(lines)
    original = sources(lines)
    for line in modelbench.phase_sources(3, 50e3):
        name = line.split()[0].lower()
        for made, kept in zip(pwl_edges(line, scope), pwl_edges(original[name], scope)):
            assert made == pytest.approx(kept, abs=1e-12), name


def test_code_1_phases():
    lines = modelbench.staircase_deck(1, 50e3)
    scope = deck_scope(lines)
    tc0, tstep, gap = scope["tc0"], scope["tstep"], scope["gap"]
    assert tstep == pytest.approx(10e-6)
    assert scope["tstop"] == pytest.approx(tc0 + 6 * tstep + 0.5e-6)
    phases = sources(lines)
    assert phases["vser1"].split()[-1] == "0" and phases["vser2"].split()[-1] == "0"

    rises, falls = pwl_edges(phases["vser3"], scope)
    assert rises == pytest.approx([tc0]) and falls == pytest.approx([tc0 + tstep - gap])
    rises, falls = pwl_edges(phases["vpar3"], scope)
    assert falls == pytest.approx([tc0 - gap])
    assert rises == pytest.approx([0.8e-6, tc0 + tstep])
    rises, falls = pwl_edges(phases["vdis"], scope)
    assert falls == pytest.approx([tc0 - gap])
    assert rises[-1] == pytest.approx(tc0 + tstep + scope["hold"])
    assert len(pwl_edges(phases["vpar1"], scope)[0]) == 1


def test_cycle_order_of_each_code():
    assert cycle_order(1) == ("ser3", "par3")
    assert cycle_order(2) == ("ser3", "ser2", "par2", "par3")
    assert cycle_order(3) == ("ser3", "ser2", "ser1", "par1", "par2", "par3")
    with pytest.raises(MeasureError):
        cycle_order(4)


def test_code_1_staircase_figures(tmp_path, synth):
    levels = ((1.70, 0.05), (1.74, 0.04), (1.78, 0.02))
    time, vectors, answers = synth.staircase(levels=levels, order=("ser3", "par3"))
    folder = synth.write_run(tmp_path / "run", "staircase", time, vectors)
    report = measure_staircase(read_raw(folder / "staircase.raw"), folder / "run.sp", code=1)
    values = dict(modelbench.FIGURE.findall(report.text()))
    assert float(values["levels"]) == 3
    assert float(values["vtop_ratio"]) == pytest.approx(answers.levels[1] / synth.VDD, abs=1e-5)
    assert float(values["prf"]) == pytest.approx(
        5e-12 * answers.levels[1] ** 2 / answers.period / answers.power, rel=1e-4)

    # the same run read as code 3 finds the wrong edge order
    with pytest.raises(MeasureError):
        Staircase(read_raw(folder / "staircase.raw"), synth.VDD, code=3)


def test_figures_parse_and_fail():
    text = "r_ms_kohm           =  4.87830e-01\nnoise = 3\nc_vn_pf = 1.06\n"
    assert modelbench.figures(text, ["r_ms_kohm", "c_vn_pf"], "run") == {"r_ms_kohm": 0.48783, "c_vn_pf": 1.06}
    with pytest.raises(MeasureError, match="c_vp_pf"):
        modelbench.figures(text, ["c_vp_pf"], "run")
    with pytest.raises(MeasureError):
        modelbench.figures("c_vn_pf = nan\n", ["c_vn_pf"], "run")
    with pytest.raises(MeasureError):
        modelbench.figures("c_vn_pf = 1.0.2\n", ["c_vn_pf"], "run")


def block_figures(**changes):
    figures = {name: 1.0 for name in modelbench.BLOCK_PARAMETERS}
    figures.update(reference_na=93.0, stage_static_na=0.5)
    figures.update(changes)
    return figures


def test_model_parameters_from_block_figures():
    parameters = modelbench.model_parameters(block_figures(r_ms_kohm=0.5, c_fly_pf=150.0), 1.8, 0.3e-12)
    assert parameters["R_MS"] == pytest.approx(500.0)
    assert parameters["C_FLY"] == pytest.approx(150e-12)
    assert parameters["I_STATIC"] == pytest.approx(94.5e-9)
    assert parameters["C_ROUTE"] == pytest.approx(0.3e-12)
    with pytest.raises(MeasureError):
        modelbench.model_parameters(block_figures(r_mn_kohm=-1.0), 1.8, 0.3e-12)


def test_route_capacitance(tmp_path):
    assert modelbench.route_capacitance() == pytest.approx(0.3e-12)
    empty = tmp_path / "wire_loads.spice"
    empty.write_text(".subckt wire_loads OUT VSS\n.ends\n")
    with pytest.raises(MeasureError):
        modelbench.route_capacitance(empty)


# the model itself, in Icarus

IDEAL = {
    "VDD": 1.8, "C_FLY": 1e-9, "C_ROUTE": 0.0, "R_MS": 100.0, "R_MN": 100.0, "R_MP": 100.0, "R_DIS": 100.0,
    "C_VN": 0.0, "C_VP": 0.0, "C_VNU": 0.0, "C_VPU": 0.0, "C_DIS": 0.0,
    "E_EDGE": 0.0, "I_STATIC": 0.0, "I_DOMAIN": 0.0,
}


@pytest.mark.parametrize("code", [1, 3])
def test_ideal_ladder_reaches_its_code_with_prf_3(tmp_path, code):
    values = modelbench.run_model(tmp_path, IDEAL, code, 50e3)
    assert values[f"model_level_{code}"] == pytest.approx(code * 1.8, rel=0.01)
    assert values["model_prf"] == pytest.approx(3.0 if code == 3 else 1.0, rel=0.02)
    assert values["e_cycle_pj"] == pytest.approx(5e-12 * code * 1.8 ** 2 * 1e12, rel=0.01)
    assert values["model_hazards"] == 0
    assert modelbench.levels_reached(values, code, 1.8) == 2 * code + 1


def test_model_energy_terms_add_up(tmp_path):
    parameters = dict(IDEAL, C_FLY=150e-12, C_VN=1e-12, C_VP=0.3e-12, E_EDGE=2e-12, I_STATIC=100e-9, I_DOMAIN=2e-9)
    values = modelbench.run_model(tmp_path, parameters, 3, 50e3)
    terms = sum(values[name] for name in modelbench.ENERGY_TERMS)
    assert terms == pytest.approx(values["e_cycle_pj"], rel=1e-6)
    assert values["e_edges_pj"] == pytest.approx(6 * 2.0, rel=1e-6)
    assert values["e_bias_pj"] == pytest.approx(1.8 * 100e-9 / 50e3 * 1e12, rel=1e-3)
    assert values["e_parasitics_pj"] > 0
    assert values["model_p_supply_uw"] == pytest.approx(terms * 1e-12 * 50e3 * 1e6, rel=1e-5)


def test_code_1_has_no_series_entry_to_charge(tmp_path, synth):
    levels = ((1.70, 0.05), (1.74, 0.04), (1.78, 0.02))
    time, vectors, _ = synth.staircase(levels=levels, order=("ser3", "par3"))
    plates = {"v(xdut.vp2)": 1.8, "v(xdut.vn2)": 0.0, "v(xdut.vp3)": 1.8, "v(xdut.vn3)": 0.0}
    vectors.update({name: np.full_like(time, value) for name, value in plates.items()})
    folder = synth.write_run(tmp_path / "run", "staircase", time, vectors)
    values = dict(modelbench.FIGURE.findall(
        measure_staircase(read_raw(folder / "staircase.raw"), folder / "run.sp", code=1).text()))
    assert "charge_lost_c2_pc" not in values and "charge_lost_c3_pc" not in values
    assert float(values["levels"]) == 3
