import atexit
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice can abort with exit code 0, so the log is read as well.
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                        r"no convergence|unable to open|no such command|undefined parameter|"
                        r"could not find|unknown subckt|measure.*failed", re.I | re.M)


class SpiceError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: Path
    params: dict = field(default_factory=dict)

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}"]


def cpu_minutes():
    """CPU time of this process and of every child it has waited for (ngspice, Icarus), in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# Transient points simulated by this process's ngspice runs, which set the run time on any machine
simulated_points = 0


def print_cpu():
    print(f"sim_time_points = {simulated_points}")
    print(f"bench_cpu_min = {cpu_minutes():.3f}", flush=True)


def count_points(text):
    """Add a log's transient points to the bench's count: every point ngspice took where the deck
    asked for its statistics, else the points it kept."""
    global simulated_points
    taken = re.findall(r"^\s*Transient timepoints\s*=\s*(\d+)", text, re.M)
    kept = re.findall(r"^\s*No\. of Data Rows\s*:\s*(\d+)", text, re.M)
    simulated_points += sum(int(found) for found in (taken or kept))


def with_statistics(text):
    """The deck with .options acct after its title line, so that its log counts the points taken."""
    title, _, rest = text.partition("\n")
    if re.search(r"^\s*\.options?\b.*\bacct\b", rest, re.I | re.M):
        return text
    return f"{title}\n.options acct\n{rest}"


def corner():
    """The corner signoff runs this bench at, from its SIGNOFF_* variables.

    The bench's CPU minutes are printed when it exits, for the run-time table."""
    atexit.register(print_cpu)
    need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    fixed = set(need) | {"SIGNOFF_PROCESS", "SIGNOFF_SEED"}
    params = {}
    for name, value in os.environ.items():
        if name.startswith("SIGNOFF_") and name not in fixed:
            try:
                params[name[len("SIGNOFF_"):].lower()] = float(value)
            except ValueError:
                pass
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(name=os.environ["SIGNOFF_CORNER"], process=os.environ.get("SIGNOFF_PROCESS", ""),
                  vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                  header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                  folder=folder, params=params)


def stalled(error):
    """True when a run failed only because ngspice's time step fell too small, which a smaller
    largest step (or another start) can cure; every other failure is final."""
    return "timestep too small" in str(error).lower()


def check_log(text, name):
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SpiceError(f"{name}: ngspice reports '{line.strip()}'")


def run(folder, name, text, raw=True, timeout=None):
    """Write FOLDER/NAME.sp, run it in batch mode and check the log.

    With raw=True the whole transient goes to NAME.raw, whose path is returned. A deck that writes
    its own raw files from a control block passes raw=False and gets the log's path."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    text = with_statistics(text)
    deck.write_text(text)
    return simulate(folder, name, raw, timeout)


def simulate(folder, name, raw, timeout):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", "-o", str(log)]
    output = folder / f"{name}.raw"
    if raw:
        output.unlink(missing_ok=True)
        command += ["-r", str(output)]
    try:
        done = subprocess.run(command + [deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    if not log.is_file():
        raise SpiceError(f"{name}: ngspice wrote no log (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    text = log.read_text(errors="replace")
    count_points(text)
    check_log(text + "\n" + done.stderr, name)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {done.returncode}; see {log}")
    if raw:
        if not output.is_file() or output.stat().st_size == 0:
            raise SpiceError(f"{name}: no raw file; see {log}")
        return output
    return log


def printed(text, names=None):
    """Values printed as 'name = number' in a log, as a dict (the names asked for must all be there)."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\b", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    if names:
        missing = [name for name in names if name.lower() not in values]
        if missing:
            raise SpiceError(f"no value printed for {', '.join(missing)}")
    return values


# KIT CELLS

DRIVER = "INVx2_ASAP7_75t_R"


def kit_cell(name, library=None):
    """A standard cell from the kit's CDL, renamed for the OSDI models (N prefix, no w=)."""
    library = Path(library or Path(os.environ.get("PDK_ROOT", "")) / "asap7/netlist/asap7sc7p5t_28_R.cdl")
    if not library.is_file():
        raise SpiceError(f"kit netlist {library} not found")
    found = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS", library.read_text(), re.M | re.S | re.I)
    if not found:
        raise SpiceError(f"{name} not found in {library}")
    lines = []
    for line in found.group(0).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def driven(pin, source, cell=DRIVER):
    """PIN driven from its own source through two kit inverters (CELL), as a list of deck lines."""
    return [f"v{pin}src {pin}src 0 {source}",
            f"x{pin}inv {pin}src vdd 0 {pin}mid {cell}",
            f"x{pin}buf {pin}mid vdd 0 {pin} {cell}"]
