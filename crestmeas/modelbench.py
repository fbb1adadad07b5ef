"""The model bench: block runs at one corner, then the model's staircase and the transistors' own."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .figures import LEVEL_TOLERANCE, cycle_targets, measure_staircase
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "blocks.sp"
STAIRCASE_DECK = ROOT / "benches" / "staircase.sp"
WIRE_LOADS = ROOT / "circuit" / "wire_loads.spice"
MODEL_SOURCES = (ROOT / "model" / "crest_ladder_model.sv", ROOT / "model" / "staircase_tb.sv")
CELLS = ("stage", "discharge_switch", "bias_mirror")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", re.M)

# block figures the model takes, and how each becomes one of its parameters
BLOCK_PARAMETERS = {
    "r_ms_kohm": ("R_MS", 1e3),
    "r_mn_kohm": ("R_MN", 1e3),
    "r_mp_kohm": ("R_MP", 1e3),
    "r_dis_kohm": ("R_DIS", 1e3),
    "c_fly_pf": ("C_FLY", 1e-12),
    "c_vn_pf": ("C_VN", 1e-12),
    "c_vp_pf": ("C_VP", 1e-12),
    "c_vnu_pf": ("C_VNU", 1e-12),
    "c_vpu_pf": ("C_VPU", 1e-12),
    "c_dis_pf": ("C_DIS", 1e-12),
    "edge_energy_pj": ("E_EDGE", 1e-12),
    "i_domain_na": ("I_DOMAIN", 1e-9),
}
STATIC_FIGURES = ("reference_na", "stage_static_na")
ENERGY_TERMS = ("e_load_pj", "e_switches_pj", "e_parasitics_pj", "e_edges_pj", "e_bias_pj")
STAGES = 3


def figures(text, names, source):
    """The named figures printed in a run's output; every one must be there, and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise MeasureError(f"{source} printed {', '.join(bad)} as not a number")
    return values


def model_parameters(blocks, vdd, route):
    """The model's parameters from the block figures of one corner."""
    parameters = {"VDD": vdd, "C_ROUTE": route}
    for figure, (parameter, scale) in BLOCK_PARAMETERS.items():
        parameters[parameter] = blocks[figure] * scale
    for name in ("R_MS", "R_MN", "R_MP", "R_DIS", "C_FLY"):
        if parameters[name] <= 0:
            raise MeasureError(f"block run gave {name} = {parameters[name]:.4g}, not positive")
    parameters["I_STATIC"] = (blocks["reference_na"] + STAGES * blocks["stage_static_na"]) * 1e-9
    return parameters


def route_capacitance(path=WIRE_LOADS):
    """The OUT route's estimate, as the ladder's netlist carries it."""
    match = re.search(r"(?im)^c\w*\s+out\s+vss\s+([\d.]+)p\b", Path(path).read_text())
    if not match:
        raise MeasureError(f"no OUT route capacitor found in {path}")
    return float(match.group(1)) * 1e-12


def step_time(code, frequency):
    return 1.0 / frequency / (2 * code)


def phase_sources(code, frequency):
    """The staircase's phase sources for any code, in the order and timing of the staircase bench."""
    lines = []
    step = "tstep"
    up = [3 - k for k in range(code)]
    down = [4 - code + k for k in range(code)]
    refresh = {1: "0.2u", 2: "0.5u", 3: "0.8u"}

    def pwl(points, period_start):
        body = " ".join(f"{{{time}}} {level}" for time, level in points)
        return f"pwl(0 0 {body}) r={{{period_start}}}"

    for link in (1, 2, 3):
        if link in up:
            rise = f"tc0+{up.index(link)}*{step}"
            fall = f"tc0+{2 * code - 1 - up.index(link)}*{step}-gap"
            lines.append(f"Vser{link} ser{link}src 0 " + pwl(
                [(rise, 0), (f"{rise}+edge", "{vdd}"), (fall, "{vdd}"), (f"{fall}+edge", 0), (f"{rise}+{2 * code}*{step}", 0)], rise))
        else:
            lines.append(f"Vser{link} ser{link}src 0 0")
    for link in (1, 2, 3):
        if link in up:
            fall = f"tc0+{up.index(link)}*{step}-gap"
            rise = f"tc0+{code + down.index(link)}*{step}"
            lines.append(f"Vpar{link} par{link}src 0 " + pwl(
                [(refresh[link], 0), (f"{refresh[link]}+edge", "{vdd}"), (fall, "{vdd}"), (f"{fall}+edge", 0),
                 (rise, 0), (f"{rise}+edge", "{vdd}"), (f"{fall}+{2 * code}*{step}", "{vdd}")], fall))
        else:
            lines.append(f"Vpar{link} par{link}src 0 pwl(0 0 {refresh[link]} 0 {{{refresh[link]}+edge}} {{vdd}})")
    bottom = f"tc0+{2 * code - 1}*{step}"
    lines.append("Vdis dissrc 0 " + pwl(
        [("1.8u", 0), ("1.8u+edge", "{vdd}"), ("tc0-gap", "{vdd}"), ("tc0-gap+edge", 0), (f"{bottom}+hold", 0),
         (f"{bottom}+hold+edge", "{vdd}"), (f"tc0+{2 * code}*{step}-gap", "{vdd}")], "tc0-gap"))
    return lines


def deck_lines(path, cells=CELLS, title=True):
    """A deck's lines with its includes read in, less its title, its .end and any file that defines one of the cells."""
    path = Path(path)
    out = []
    for number, line in enumerate(path.read_text().splitlines()):
        if title and number == 0 and not line.startswith("."):
            continue
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            included = (path.parent / match.group(1)).resolve()
            if not any(re.search(rf"(?im)^\.subckt\s+{cell}\s", included.read_text()) for cell in cells):
                out.extend(deck_lines(included, cells, title=False))
        elif line.strip().lower() != ".end":
            out.append(line)
    return out


def staircase_deck(code, frequency):
    lines = deck_lines(STAIRCASE_DECK)
    period_step = step_time(code, frequency)
    out = []
    for line in lines:
        if re.match(r"(?i)\.param\s+tstep=", line):
            line = re.sub(r"tstep=\S+", f"tstep={period_step:.9g}", line)
        elif re.match(r"(?i)\.param\s+tstop=", line):
            line = f".param tstop={{tc0+{3 * 2 * code}*tstep+0.5u}}"
        elif code != 3 and re.match(r"(?i)v(ser|par|dis)\w*\s", line):
            continue
        out.append(line)
    if code != 3:
        position = next(i for i, line in enumerate(out) if re.match(r"(?i)\.tran\s", line))
        out[position:position] = phase_sources(code, frequency)
    return out


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def ngspice(self, name, title, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([title, f".include {self.header}", f".include {self.netlist}", *lines, ".end", ""]))
        log = self.folder / f"{name}.log"
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if re.match(r"(?i)\s*error\b", line) or "measure" in line.lower() and "failed" in line.lower()]
        if done.returncode != 0 or errors:
            raise MeasureError(f"ngspice run {name} failed: {(errors or ['exit ' + str(done.returncode)])[0]}; see {log}")
        return done.stdout

    def blocks(self):
        text = self.ngspice("blocks", "* crest-ladder block figures for the model", deck_lines(BLOCKS_DECK))
        return figures(text, [*BLOCK_PARAMETERS, *STATIC_FIGURES], "the block run")

    def transistor_staircase(self, code, frequency):
        text_lines = staircase_deck(code, frequency)
        self.ngspice("staircase", f"* crest-ladder staircase, code {code}, {frequency / 1e3:g} kHz", text_lines)
        waves = read_raw(self.folder / "staircase.raw")
        report = measure_staircase(waves, self.folder / "staircase.sp", code=code)
        return figures(report.text(), ["prf", "p_supply_uw", "vtop_ratio", "levels"], "the transistor staircase")

    def model(self, parameters, code, frequency, name="model"):
        return run_model(self.folder, parameters, code, frequency, name)


def run_model(folder, parameters, code, frequency, name="model"):
    """The model's staircase in Icarus; its figures by name."""
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    overrides = [f"-Pstaircase_tb.{key}={value:.9g}" for key, value in parameters.items()]
    overrides += [f"-Pstaircase_tb.CODE={code}", f"-Pstaircase_tb.FREQUENCY={frequency:.9g}"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "staircase_tb", "-o", str(image), *overrides,
                                  *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog failed on the model: {compile_run.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's run failed (exit {done.returncode}); see {folder / (name + '.log')}")
    names = ["model_prf", "model_p_supply_uw", "model_vtop_v", "model_hazards", "e_cycle_pj", "e_ideal_pj",
             *ENERGY_TERMS, *(f"model_level_{index}" for index in range(2 * code + 1))]
    return figures(done.stdout, names, "the model's staircase")


def levels_reached(values, code, vdd):
    """Settled levels of the model's cycle that lie within half a VDD of their target, as the staircase counts them."""
    return sum(abs(values[f"model_level_{index}"] - target * vdd) <= LEVEL_TOLERANCE * vdd
               for index, target in enumerate(cycle_targets(code)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crestmeas.modelbench", description=__doc__)
    parser.add_argument("--code", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--frequency", type=float, default=50e3, help="staircase frequency in Hz")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not (folder and header and netlist):
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("SIGNOFF_VDD is not a supply voltage")
        bench = Bench(folder, header, netlist)

        blocks = bench.blocks()
        parameters = model_parameters(blocks, vdd, route_capacitance())
        model = bench.model(parameters, args.code, args.frequency)
        transistors = bench.transistor_staircase(args.code, args.frequency)
    except MeasureError as error:
        print(f"modelbench: error: {error}", file=sys.stderr)
        return 1

    for name in BLOCK_PARAMETERS:
        print(f"{name} = {blocks[name]:.6g}")
    print(f"static_na = {parameters['I_STATIC'] * 1e9:.6g}")
    for name in ENERGY_TERMS + ("e_cycle_pj", "e_ideal_pj"):
        print(f"{name} = {model[name]:.6g}")
    print(f"model_levels = {levels_reached(model, args.code, vdd)}")
    print(f"model_hazards = {int(model['model_hazards'])}")
    print(f"model_vtop_ratio = {model['model_vtop_v'] / vdd:.6g}")
    print(f"model_p_supply_uw = {model['model_p_supply_uw']:.6g}")
    print(f"model_prf = {model['model_prf']:.6g}")
    print(f"transistor_p_supply_uw = {transistors['p_supply_uw']:.6g}")
    print(f"transistor_vtop_ratio = {transistors['vtop_ratio']:.6g}")
    print(f"transistor_prf = {transistors['prf']:.6g}")
    print(f"prf_error_pct = {100 * abs(model['model_prf'] - transistors['prf']) / transistors['prf']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
