"""Block decks of the model fit, run one after another in ngspice through the corner's header."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(^|\s)(error|timestep too small|no convergence|singular matrix.*abort|aborted)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def spiceinit():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = kit / f"{model}.osdi"
        if not path.is_file():
            raise SimulationError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def compose(deck_text, header, netlist, params):
    """The deck with the corner's header, the cells and the fit's parameters after its title line."""
    title, _, body = deck_text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise SimulationError("a deck must begin with its title line")
    lines = [title, f".include {header}", f".include {netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


def figures(log):
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def failures(log):
    return [line.strip() for line in log.splitlines()
            if FAILURE.search(line) and not line.lstrip().startswith(("OSDI(debug)", "Warning: singular"))]


class Runner:
    """Runs decks of benches/model in one folder and keeps the CPU time of each."""

    def __init__(self, folder, header, netlist, decks=DECKS):
        self.decks = pathlib.Path(decks)
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.cpu = {}

    def run(self, deck, tag=None, **params):
        tag = tag or deck
        try:
            text = compose((self.decks / f"{deck}.sp").read_text(), self.header, self.netlist, params)
        except OSError as error:
            raise SimulationError(f"cannot read deck {deck}: {error}")
        run_folder = self.folder / tag
        run_folder.mkdir(exist_ok=True)
        (run_folder / ".spiceinit").write_text(spiceinit())
        (run_folder / "run.sp").write_text(text)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
        after = os.times()
        self.cpu[tag] = (after.children_user + after.children_system
                         - before.children_user - before.children_system)
        log = result.stdout + result.stderr
        (run_folder / "run.log").write_text(log)
        problems = failures(log)
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit status {result.returncode}"
            raise SimulationError(f"{deck} ({tag}) failed: {detail}; see {run_folder / 'run.log'}")
        return run_folder, figures(log)
