"""ngspice runs for the Drynx benches, at a corner of the specification."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "drynx.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# ngspice prints these for a failed run, a failed measure or a device beyond
# its safe operating area (the latter only with option warn=1)
FAILURE = re.compile(
    r"error|has exceeded|warning from checkvalid|timestep too small"
    r"|singular matrix|no convergence|aborted|fatal",
    re.IGNORECASE,
)

LEVEL = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
MOS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


# A zero pivot in the operating point's first Newton pass or inside its gmin
# stepping is noted and then solved by the stepping itself; such a warning is
# excused only when a completed gmin stepping follows it in the log.
RECOVERED = re.compile(r"gmin stepping completed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def failures(log):
    """Lines of an ngspice log that void the run."""
    lines = log.splitlines()
    bad = []
    for k, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        if "singular matrix" in line.lower() and any(RECOVERED.search(later) for later in lines[k + 1:]):
            continue
        bad.append(line)
    return bad


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    """Model and condition lines for one corner, as the sign-off header has them."""
    corner = corners()[name]
    process = MOS[corner["process"]]
    res = LEVEL[corner.get("res", "typ")]
    cap = LEVEL[corner.get("cap", "typ")]
    hbt = LEVEL[corner.get("hbt", "typ")]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Lines of a netlist with inline comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits_used(text):
    """Names of the subcircuits that the instance lines of a netlist call."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def netlist(deck_text=None):
    """The kit's standard cells and the blocks that the deck calls, with their own."""
    blocks = {path.stem.lower(): path for path in (ROOT / "blocks").glob("*.spice")}
    wanted = []
    if deck_text is None:
        wanted = sorted(name for name in blocks if name != "drynx")
    else:
        text = deck_text
        if re.search(r"^\.include\s+top\.spice", deck_text, re.MULTILINE | re.IGNORECASE):
            text += "\n" + blocks["drynx"].read_text()
        queue = sorted(subcircuits_used(text))
        while queue:
            name = queue.pop(0)
            if name in blocks and name != "drynx" and name not in wanted:
                wanted.append(name)
                queue.extend(sorted(subcircuits_used(blocks[name].read_text())))
    # copies, so that a run keeps the blocks as they were when it started
    parts = [f".include {STDCELLS}"]
    parts += [f"* {blocks[name].name}\n{blocks[name].read_text()}" for name in wanted]
    return "\n".join(parts) + "\n"


# The loop bench's chain of runs is the longest path of a sign-off run, so the other
# ngspice benches run at a lower priority and take the cores that the chain leaves.
YIELDING = 10


def yield_to_loop():
    """Lower this process's priority, and so its ngspice runs', by YIELDING."""
    return os.nice(YIELDING)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def spiceinit():
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{OSDI / (model + '.osdi')}'")
    return "\n".join(lines) + "\n"


def set_params(deck, params):
    """Replace the value of each named .param line of a deck."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)(.*)$", re.MULTILINE | re.IGNORECASE)
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{value}{match.group(3)}", deck)
        if count != 1:
            raise SimulationError(f"deck has {count} '.param {name}' lines, expected one")
    return deck


def drop_subcircuits(text, names):
    """The netlist text without the top-level definitions of the named subcircuits.

    Each name must be defined exactly once, so that a deck that replaces a block never
    runs the block itself by a slip of its name."""
    wanted = {name.lower() for name in names}
    kept, found, inside = [], {}, None
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if inside is None and head == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            inside = words[1].lower()
            found[inside] = found.get(inside, 0) + 1
            continue
        if inside is not None:
            if head == ".ends":
                inside = None
            continue
        kept.append(line)
    if inside is not None:
        raise SimulationError(f"subcircuit {inside} has no .ends")
    missing = sorted(name for name in wanted if found.get(name) != 1)
    if missing:
        raise SimulationError(f"the netlist defines {', '.join(f'{name} {found.get(name, 0)} times' for name in missing)}, "
                              "once expected")
    return "".join(kept)


def prepare(folder, corner=None, deck_text=None, drop=()):
    """Write header.spice, cells.spice and .spiceinit into a run folder; cells.spice leaves out the subcircuits in drop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        shutil.copyfile(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
        # sign-off's netlist carries only the kit cells that the blocks use; the
        # benches' own sources and loads use others, so the kit's library comes first
        # (its cells are then defined once more in the netlist, and ngspice keeps the first)
        cells = f".include {STDCELLS}\n" + Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        (folder / "header.spice").write_text(header(corner or corner_name()))
        cells = netlist(deck_text)
    if drop:
        cells = drop_subcircuits(cells, drop)
    # safe-operating-area checks of the kit's models print only with warn=1
    (folder / "cells.spice").write_text(cells + "\n.option warn=1 maxwarns=10\n")
    (folder / ".spiceinit").write_text(spiceinit())
    top = ROOT / "blocks" / "drynx.spice"
    if top.exists():
        shutil.copyfile(top, folder / "top.spice")
    return folder


def run(deck, folder, params=None, corner=None, timeout=None, name="deck", drop=()):
    """Run one deck in a folder; raise on any ngspice error or limit warning."""
    text = set_params(Path(deck).read_text() if isinstance(deck, Path) else deck, params or {})
    folder = prepare(folder, corner, text, drop)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SimulationError(f"{path}: ngspice timed out") from exc
    text = log.read_text(errors="replace")
    bad = failures(text)
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return text


class Session:
    """One ngspice transient in pipe mode, halted at chosen instants so that the driver can read and alter it.

    Every line that ngspice prints goes to the log, and a line that would void a batch run
    raises at once. close() ends the run and returns the log."""

    def __init__(self, deck, folder, corner=None, name="deck", tstep=None, tstop=None, drop=(), saved=()):
        if not (tstep and tstop and tstep > 0 and tstop > tstep):
            raise ValueError(f"a session needs a positive step under its stop, got {tstep!r} and {tstop!r}")
        # "delete all" before each halt removes the deck's .save with the old stops, so the
        # vectors to keep are saved again just before the transient starts
        self.saved = list(saved)
        folder = prepare(folder, corner, deck, drop)
        (folder / f"{name}.sp").write_text(deck)
        self.path = folder / f"{name}.sp"
        self.log_path = folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.tstep, self.tstop = tstep, tstop
        self.started = False
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        # print gives 7 digits by default, too few for a halt's time: a halt just past
        # `until` could read as short of it
        self.command("set numdgt=15")

    def command(self, *lines):
        """Send lines, then wait for ngspice to finish them; the text it printed."""
        if self.process.poll() is not None:
            raise SimulationError(f"{self.path}: ngspice ended early (exit {self.process.returncode})")
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            raise SimulationError(f"{self.path}: ngspice ended before it answered {lines[0]!r}")
        text = "".join(printed)
        bad = failures(text)
        if bad:
            raise SimulationError(f"{self.path}: {'; '.join(bad[:5])}")
        return text

    def advance(self, until):
        """Run the transient on to the first time point after `until`."""
        if not self.tstep < until < self.tstop:
            raise ValueError(f"{until:.6g} s lies outside the run's 0 to {self.tstop:.6g} s")
        # the halt's time in full: at 6 digits the run can halt a few fs short of `until`
        self.command("delete all", *self._saves(), f"stop when time > {until:.15g}", self._go())
        reached = self.value("time")
        if reached < until:
            raise SimulationError(f"{self.path}: the run stopped at {reached:.6g} s, short of {until:.6g} s")
        return reached

    def value(self, vector):
        """The vector's value at the last time point."""
        text = self.command(f"print {vector}[length(time)-1]")
        match = re.search(rf"^{re.escape(vector)}\[length\(time\)-1\]\s*=\s*([-+0-9.eE]+)\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise SimulationError(f"{self.path}: no value of {vector} in {text.strip()!r}")
        return float(match.group(1))

    def alter(self, source, value):
        self.command(f"alter {source} dc={value:.6g}")

    def _saves(self):
        return [f"save {' '.join(self.saved)}"] if self.saved and not self.started else []

    def _go(self):
        go = "resume" if self.started else f"tran {self.tstep:.6g} {self.tstop:.6g} 0 {self.tstep:.6g}"
        self.started = True
        return go

    def finish(self, table, vectors):
        """Run to the stop and write the vectors to table in the run folder."""
        self.command("delete all", *self._saves(), self._go())
        self.command("set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(vectors)}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            rest, _ = self.process.communicate(timeout=60)
            self.log.write(rest or "")
        self.log.close()
        text = self.log_path.read_text(errors="replace")
        bad = failures(text)
        if self.process.returncode != 0 or bad:
            raise SimulationError(f"{self.path}: {'; '.join(bad[:5]) or f'exit {self.process.returncode}'}")
        return text

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    if names[0] == "time" and data.shape[0] > 1:
        # ngspice can write a time point twice (seen at the stop time); the later row stands
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise SimulationError(f"{path}: time runs backwards")
        data = data[np.append(step > 0, True)]
    return {key: data[:, index] for index, key in enumerate(names)}


def measures(log):
    """name = value lines of ngspice's meas and print output."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def main():
    import argparse

    parser = argparse.ArgumentParser(description="run one ngspice deck at a corner")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE for a .param line")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    corner = args.corner or corner_name()
    folder = args.folder or ROOT / "runs" / f"{args.deck.stem}.{corner}"
    try:
        log = run(args.deck.resolve(), folder, params=params, corner=corner, name=args.deck.stem)
    except SimulationError as exc:
        raise SystemExit(f"FAILED: {exc}")
    for key, value in measures(log).items():
        print(f"{key} = {value:.6g}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
