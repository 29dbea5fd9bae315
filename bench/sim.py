# ----------------------------------------------------------------------------
# sim.py  Corner settings and ngspice runs for command benches
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from waves import WaveError

ROOT = Path(__file__).resolve().parent.parent

# log lines that void a run even when ngspice exits with 0
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|"
                   r"^error|fatal error|singular matrix|no such vector|"
                   r"could not find|unknown subckt|unknown model",
                   re.IGNORECASE | re.MULTILINE)


class SimError(RuntimeError):
    """A simulation that did not run to its end."""


class Corner:
    """The corner that signoff runs the bench at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name      = environ["SIGNOFF_CORNER"]
            self.vdd       = float(environ["SIGNOFF_VDD"])
            self.temp      = float(environ["SIGNOFF_TEMP"])
            self.cap_scale = float(environ["SIGNOFF_CAP_SCALE"])
            self.wire_ff   = float(environ["SIGNOFF_WIRE_FF"])
            self.header    = Path(environ["SIGNOFF_HEADER"])
            self.netlist   = Path(environ["SIGNOFF_NETLIST"])
            self.folder    = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimError(f"not run by signoff: {missing} is not set") from None
        except ValueError as garbled:
            raise SimError(f"corner setting garbled: {garbled}") from None
        self.params = {key[len("SIGNOFF_"):].lower(): value
                       for key, value in environ.items() if key.startswith("SIGNOFF_")}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimError(f"{path} is missing")

    def includes(self, *extra, seed=None):
        """Header, netlist and extra files, with the threshold offsets off.

        With a seed, every clock-path device draws its offset, and the seed
        line goes first because the first .option seed of a deck wins.
        """
        lines = [] if seed is None else [f".option seed={int(seed)}"]
        lines += [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / name}" for name in extra]
        lines.append(f".param mismatch={0 if seed is None else 1}")
        return "\n".join(lines)


def statements(text):
    """Netlist statements with continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def write_spiceinit(folder):
    """One thread, the kit's compiled model, and enough digits for wrdata."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimError(f"{osdi} is missing")
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"set numdgt=14\nosdi {osdi}\n")
    path = Path(folder) / ".spiceinit"
    # Runs start side by side in one folder, and an ngspice that reads the
    # file while the next start rewrites it in place finds it empty and
    # loads no model: write it once, and by rename, never in place.
    if path.is_file() and path.read_text() == text:
        return
    spare = path.with_name(f".spiceinit.{os.getpid()}")
    spare.write_text(text)
    os.replace(spare, path)


def cpu_seconds():
    """CPU time of the finished child processes (ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start(folder, name, deck):
    """Write a deck and start ngspice on it; returns the process."""
    folder = Path(folder)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    """Wait for a run and fail on any sign that it stopped short."""
    code = process.wait()
    log_path = Path(folder) / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    bad = FATAL.search(log)
    if bad:
        raise SimError(f"{name}: '{bad.group(0)}' in {log_path}")
    if code != 0:
        raise SimError(f"{name}: ngspice exited with {code}; see {log_path}")
    if "DONE" not in log:
        raise SimError(f"{name}: the deck did not reach its end; see {log_path}")
    return log


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------
# A deck under bench/ is a plain ngspice deck. The Python sets its .param
# values and the control variables of its set lines (output names), and puts
# generated text in place of its .include lines of bare NAME.spi files
# (corner.spi is the corner's header and netlist).

BENCH = Path(__file__).resolve().parent
PARAM = re.compile(r"^(\.param\s+(\w+)\s*=\s*)(\S+)[ \t]*$", re.MULTILINE)
VALUE = re.compile(r"^((?:\.param|set)\s+(\w+)\s*=\s*)(\S+)[ \t]*$", re.MULTILINE)
SLOT  = re.compile(r"^\.include\s+(\w+)\.spi[ \t]*$", re.MULTILINE)


def fill(template, params=None, **slots):
    """Deck text from bench/TEMPLATE with values and slots filled.

    Every value and slot given must be in the deck exactly once, and every
    slot in the deck must be given.
    """
    path = BENCH / template
    if not path.is_file():
        raise SimError(f"{path} is missing")
    text = path.read_text()
    params = params or {}

    for key, value in params.items():
        lines = [m for m in VALUE.finditer(text) if m.group(2) == key]
        if len(lines) != 1:
            raise SimError(f"{template}: value {key} found {len(lines)} times")
        line = lines[0]
        text = text[:line.start(3)] + str(value) + text[line.end(3):]

        # ngspice prints a parameter with 15 digits and reads it back, which
        # can move a time by one bit against the same number written in the
        # line, so each use gets the value's own text as well
        if line.group(1).startswith(".param"):
            text = text.replace("{" + key + "}", str(value))

    named = [m.group(1) for m in SLOT.finditer(text)]
    for key in slots:
        if named.count(key) != 1:
            raise SimError(f"{template}: slot {key}.spi found {named.count(key)} times")
    missing = sorted(set(named) - set(slots))
    if missing:
        raise SimError(f"{template}: slot {missing[0]}.spi is not filled")
    return SLOT.sub(lambda m: slots[m.group(1)].rstrip("\n"), text)


TRAN = re.compile(r"^\.tran\s+(\S+)", re.MULTILINE)
RETRIES = 3

# solver failures that a slightly different step passes
STALL = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted",
                   re.IGNORECASE)


def shorter_step(deck):
    """The deck with a 10% shorter .tran step, written inline or as a .param."""
    found = TRAN.search(deck)
    if not found:
        raise SimError("the deck has no .tran line")
    step = found.group(1)
    if step.startswith("{") and step.endswith("}"):
        key = step[1:-1]
        lines = [m for m in PARAM.finditer(deck) if m.group(2) == key]
        if len(lines) != 1:
            raise SimError(f"the .tran step {step} is not one .param")
        line = lines[0]
        value = 0.9 * float(line.group(3))
        return deck[:line.start(3)] + f"{value:.4e}" + deck[line.end(3):], value
    value = 0.9 * float(step)
    return TRAN.sub(f".tran {value:.4e}", deck, count=1), value


def run(folder, name, deck):
    """Run a deck, and again with a 10% shorter step after a solver stall.

    The BSIM-CMG model now and then stalls Newton at one time point ("timestep
    too small", or a singular matrix that aborts the run) on an otherwise
    sound deck, and a slightly different step passes it. Any other failure,
    or a stall on the last try, fails the run.
    """
    for attempt in range(RETRIES + 1):
        try:
            return finish(folder, name, start(folder, name, deck))
        except SimError as error:
            if not STALL.search(str(error)) or attempt == RETRIES:
                raise
            deck, step = shorter_step(deck)
            print(f"note: {name} stalled, run again with a {step:.3e} s step", flush=True)


def run_all(folder, decks):
    """Run several decks one after another.

    signoff already runs one bench per core, so a bench keeps to one
    ngspice process at a time.
    """
    return {name: run(folder, name, deck) for name, deck in decks.items()}


def pwl(points):
    """PWL source text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def code_wave(levels, times, vdd, edge=20e-12):
    """PWL of a logic line that takes levels[k] from times[k] on."""
    points = [(0.0, vdd * levels[0])]
    for level, previous, when in zip(levels[1:], levels[:-1], times[1:]):
        if level != previous:
            points.append((when, vdd * previous))
            points.append((when + edge, vdd * level))
    return pwl(points)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def entry(bench, main, *args):
    """Run a bench's main and exit non-zero with its reason on a failure."""
    try:
        main(*args)
    except (SimError, WaveError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
