import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor2.spice"
RUNS = ROOT / "build" / "run" / "ngspice" / "inductor2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

REQUIRED = ("w", "s", "d", "nr_r")
OPTIONAL = ("cplate", "lead", "fringe")
FREQUENCY = 4.79e9

# kit figures that turn the model's resistors back into lengths
RSH_TM2, RSH_TM1 = 0.011, 0.018
DELTA_W_TM2, DELTA_W_TM1 = -0.14, -0.10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(RuntimeError):
    pass


def instance_params(text):
    words = text.split()
    if "inductor2" in words:
        words = words[words.index("inductor2") + 1:]
    params = {}
    for word in words:
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            raise MeasureError(f"inductor2 parameter {word!r} is not name=number")
        name, value = match.group(1).lower(), float(match.group(2))
        if name not in REQUIRED + OPTIONAL:
            raise MeasureError(f"inductor2 has no parameter {name}")
        if name in params:
            raise MeasureError(f"inductor2 parameter {name} is given twice")
        params[name] = value
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise MeasureError(f"inductor2 instance lacks {', '.join(missing)}")
    return params


def netlist_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"netlist {path} is missing")
    lines = [line for line in path.read_text().splitlines()
             if line[:1].lower() == "x" and "inductor2" in line.split()]
    if len(lines) != 1:
        raise MeasureError(f"netlist {path} holds {len(lines)} inductor2 instances, not one")
    return instance_params(lines[0])


def instance(name, nodes, params, **overrides):
    values = {**instance_params(" ".join(f"{k}={v:.10g}" for k, v in params.items())), **overrides}
    words = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f"X{name} {nodes} inductor2 {words}\n"


def first_error(log):
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return line.strip()
    return ""


def run(name, deck, figures):
    # figures are read from the lines the deck prints as name = number
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{name}.cir").write_text(deck)
    if not SPICEINIT.is_file():
        raise MeasureError(f"the kit's {SPICEINIT} is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    environment = {**os.environ, "HOME": str(folder), "PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice did not run on {name}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}: {first_error(log) or f'exit {result.returncode}'}")
    error = first_error(log)
    if error:
        raise MeasureError(f"ngspice reported an error on {name}: {error}")
    values = {}
    for figure in figures:
        found = re.findall(rf"^\s*{figure}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"ngspice printed {len(found)} lines of {figure} on {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"ngspice printed {figure} = {found[0]} on {name}, which is no number")
        values[figure] = value
    return values


def deck(params, temperature=27.0, tuning=None, self_resonance=False):
    figures = ["r_dc", "l_low", "c_plate", "c_p", "c_m", "r_tm2", "r_tm1", "r_via",
               "r_hf", "x_hf", "q_hf", "q_port"]
    text = f"* inductor2 {' '.join(f'{k}={v:.10g}' for k, v in params.items())} at {temperature:g} C\n"
    text += f".include {MODEL}\n.temp {temperature:g}\n"
    text += instance("bare", "bare 0 0", params, cplate=0)
    text += instance("plate", "plate 0 0", params, cplate=1)
    text += instance("tied", "tied tied 0", params, cplate=1)
    # the tied ends have no path to ground at DC
    text += "Rtied tied 0 1e12\n"
    text += "Ibare 0 bare dc 1 ac 1\nIplate 0 plate dc 0 ac 1\nItied 0 tied dc 0 ac 1\n"
    if tuning is not None:
        text += instance("tuned", "tuned 0 0", params, cplate=0)
        text += f"Ctuned tuned 0 {tuning:g}\nItuned 0 tuned dc 0 ac 1\n"
        figures.append("f_tuned")
    if self_resonance:
        figures.append("f_self")

    text += ".control\nset num_threads=1\nop\n"
    text += "let r_dc = v(bare)\nprint r_dc\n"
    text += "let r_tm2 = @r.xbare.rtm2[resistance]\nlet r_tm1 = @r.xbare.rtm1[resistance]\n"
    text += "let r_via = @r.xbare.rvia[resistance]\nprint r_tm2 r_tm1 r_via\n"
    text += "let c_p = @c.xplate.cplate_p[capacitance]\nlet c_m = @c.xplate.cplate_m[capacitance]\n"
    text += "print c_p c_m\n"
    text += "ac lin 1 1meg 1meg\n"
    text += "let l_low = imag(v(bare)) / (2 * pi * 1e6)\n"
    text += "let c_plate = imag(1 / v(tied)) / (2 * pi * 1e6)\nprint l_low c_plate\n"
    text += f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
    text += "let r_hf = real(v(bare))\nlet x_hf = imag(v(bare))\nlet q_hf = x_hf / r_hf\n"
    text += "let q_port = imag(v(plate)) / real(v(plate))\nprint r_hf x_hf q_hf q_port\n"
    if tuning is not None or self_resonance:
        text += "ac dec 400 1e8 1e11\n"
    if tuning is not None:
        text += "let z_tuned = imag(v(tuned))\nmeas ac f_tuned when z_tuned=0 fall=1\n"
    if self_resonance:
        text += "let z_plate = imag(v(plate))\nmeas ac f_self when z_plate=0 fall=1\n"
    text += ".endc\n.end\n"
    return text, figures


def measure(name, params, temperature=27.0, tuning=None, self_resonance=False):
    text, figures = deck(params, temperature, tuning, self_resonance)
    values = run(name, text, figures)
    w = params["w"]
    values["length_tm2"] = values["r_tm2"] * (w + DELTA_W_TM2) / RSH_TM2
    # the model holds a 1 uohm stand-in where a spiral of one turn has no underpass
    values["length_tm1"] = values["r_tm1"] * (w + DELTA_W_TM1) / RSH_TM1 if params["nr_r"] > 1 else 0.0
    return values
