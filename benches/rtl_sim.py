import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "files.f"
RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


# CO-SIMULATION IN NGSPICE

# Pins of the bench wrappers around onefold_logic, in the order of their vectors
LOGIC_IN = ["ref_clk", "fb", "early", "outw", "vhi", "vlo", "ref_lost"]
LOGIC_OUT = (["pd", "preset", "en", "inj_en", "restart", "lock", "lol", "trim_fast", "nsel1", "nsel0", "icp1", "icp0"]
             + [f"coarse{bit}" for bit in reversed(range(6))]
             + [f"trim{bit}" for bit in reversed(range(32))])
BRIDGE_EDGE = 20e-12        # rise and fall of the logic's outputs


def cosim_lines(vdd, image):
    """The logic's Icarus image between the deck's nets LOGIC_IN and LOGIC_OUT, as deck lines."""
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUT)
    return [
        # The bridges and the co-simulation default to 1 ns of delay, so each is set to 1 ps, and the
        # outputs get 20 ps edges.
        f"abridge_in [{' '.join(LOGIC_IN)}] [{digital_in}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=1e-12',
        f"abridge_out [{digital_out}] [{' '.join(LOGIC_OUT)}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
    ]


class RtlError(Exception):
    pass


def sources(file_list=FILE_LIST, root=ROOT):
    """RTL sources named in a file list, one a line, relative to root."""
    file_list = Path(file_list)
    if not file_list.is_file():
        raise RtlError(f"no file list {file_list}")
    paths = []
    for line in file_list.read_text().splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        path = Path(line) if Path(line).is_absolute() else Path(root) / line
        if not path.is_file():
            raise RtlError(f"{file_list} names {line}, which does not exist")
        paths.append(path)
    if not paths:
        raise RtlError(f"{file_list} names no source")
    return paths


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on PATH")
    return path


def build(folder, testbench, top, rtl=None, parameters=None, defines=None, include=()):
    """Compile rtl (default: rtl/files.f) and testbench sources with Icarus into folder/TOP.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sources() if rtl is None else [Path(path) for path in rtl]
    testbench = [Path(testbench)] if isinstance(testbench, (str, Path)) else [Path(path) for path in testbench]
    for path in rtl + testbench:
        if not path.is_file():
            raise RtlError(f"missing source {path}")

    image = folder / f"{top}.vvp"
    command = [_tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    for name, value in (defines or {}).items():
        command.append(f"-D{name}={value}")
    for path in include:
        command.append(f"-I{path}")
    command += [str(path) for path in rtl + testbench]

    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / f"{top}.compile.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I) or not image.is_file():
        raise RtlError(f"iverilog failed on {top} (exit {result.returncode}):\n{log.strip()}")
    return image


def run(folder, testbench, top, rtl=None, parameters=None, defines=None, include=(), timeout=300):
    """Compile and run a testbench; returns what it printed. A fatal or error message fails the run."""
    folder = Path(folder)
    image = build(folder, testbench, top, rtl=rtl, parameters=parameters, defines=defines, include=include)
    try:
        result = subprocess.run([_tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as timeout_error:
        raise RtlError(f"vvp did not finish {top} within {timeout} s") from timeout_error
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)\b", log, re.M):
        raise RtlError(f"vvp failed on {top} (exit {result.returncode}):\n{log.strip()[-2000:]}")
    if "$finish called" not in log:
        raise RtlError(f"{top} ended without $finish:\n{log.strip()[-2000:]}")
    return log


def printed(text, names):
    """The `name = value` figures in text; every name must be there."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise RtlError(f"no figure printed for {', '.join(missing)}")
    return {name: found[name] for name in names}


def reset_unknowns(folder, rtl=None):
    """Output bits left unknown by the reset test."""
    log = run(folder, RESET_TB, "reset_tb", rtl=rtl)
    figures = printed(log, ["unknown_outputs", "reset_checks", "reset_mismatches"])
    if figures["reset_checks"] < 1:
        raise RtlError("the reset test made no check")
    return int(figures["unknown_outputs"])


def synthesise(folder, rtl=None, top="onefold_logic"):
    """Generic Yosys synthesis of the logic; returns the cell counts. A latch or any check problem fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sources() if rtl is None else [Path(path) for path in rtl]
    script = folder / "synth.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(str(path) for path in rtl) + f" --top {top}",
        f"hierarchy -check -top {top}",
        f"synth -top {top}",
        "check -assert",
        "stat",
    ]) + "\n")

    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = folder / "synth.log"
    try:
        result = subprocess.run([_tool("yosys"), "-q", "-l", str(log_path), "-s", str(script)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as timeout_error:
        raise RtlError("yosys did not finish within 600 s") from timeout_error
    log = log_path.read_text() if log_path.is_file() else result.stdout + result.stderr
    if result.returncode != 0:
        raise RtlError(f"yosys failed (exit {result.returncode}):\n{(result.stdout + result.stderr).strip()[-2000:]}")

    problems = re.findall(r"Found and reported (\d+) problems", log)
    if not problems or any(int(count) for count in problems):
        raise RtlError("yosys check reports problems or did not run")
    if re.search(r"Latch inferred|\$_?DLATCH|\$dlatch|\$_SR_|\$sr\b", log, re.I):
        raise RtlError("synthesis infers a latch")
    if re.search(r"multiple drivers|is used but has no driver|undriven", log, re.I):
        raise RtlError("synthesis finds an undriven or multiply driven net")

    statistics = log[log.rfind("Printing statistics"):]
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", statistics, re.M)}
    if not cells:
        raise RtlError("no cell statistics in the yosys log")
    return cells
