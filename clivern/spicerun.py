"""Writing and running ngspice decks from a command bench, and reading what they leave.

A command bench of the sign-off gets the corner's model header in $SIGNOFF_HEADER, the netlists of its
cells in $SIGNOFF_NETLIST and a run folder in $SIGNOFF_DIR. Every deck written here includes the first
two, then the project's SPICE levels (spice/), then its own body. A simulation that fails raises
SimulationError: a figure is never taken from a run that did not finish cleanly.
"""

import functools
import hashlib
import os
import shutil
import sys
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# Lines of an ngspice log that make its results worthless.
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Too (few|many) parameters|could not find a valid modelname", re.M)
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|measure\s+(\S+).*failed", re.M | re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or a measure that a figure needs found nothing."""


def environment():
    """The sign-off's files for this run: (header, netlist, folder). Outside a sign-off run there are none."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through 'signoff sim' or 'signoff run'") from None


def is_flat(cell, child, absent=None):
    """True when the sign-off's netlist brings `cell` as a flat extraction, False when it brings the
    schematic: the schematic's .subckt instantiates `child` (vdl_stage holds vdl_cell, vdl_array holds
    vdl_stage, tdc_core holds vdl_array), the extraction holds only devices and capacitors. A cell that the
    netlist does not bring raises, unless `absent` says what to answer then."""
    found = _flat(str(environment()[1]), cell, child)
    if found is None:
        if absent is None:
            raise SimulationError(f"{environment()[1]}: no {cell} in the sign-off's netlist")
        return absent
    return found


@functools.lru_cache(maxsize=None)
def _flat(netlist, cell, child):
    text = Path(netlist).read_text().lower()
    begin = text.find(f".subckt {cell} ")
    if begin < 0:
        return None
    return not re.search(rf"\s{child}\s", text[begin:text.find(".ends", begin)])


def core_net(core, path):
    """A net of tdc_core (path as in its schematic: xarray.s5, xbias.vpk, xarray.xstage_3.xarb_x1, vbn_s) as the
    simulator names it under the instance `core` ('' where the blocks stand at the deck's top). A flat extraction
    joins the levels below it with '_': the drawn core's (signoff/clivern_array.toml) all of them, the drawn
    array's (signoff/clivern.toml) those below xarray."""
    prefix = f"{core}." if core else ""
    if core and is_flat("tdc_core", "vdl_array", absent=False):
        return prefix + path.replace(".", "_")
    head, _, rest = path.partition(".")
    if head == "xarray" and is_flat("vdl_array", "vdl_stage", absent=False):
        rest = rest.replace(".", "_")
    return prefix + head + (f".{rest}" if rest else "")


def inner(path):
    """A net inside a vdl_stage instance as the simulator names it: 'xstage_2.xarb.x1' from the schematic,
    'xstage_2.xarb_x1' from the extraction (the levels below a drawn cell joined with '_')."""
    head, _, rest = path.partition(".")
    return f"{head}.{rest.replace('.', '_')}" if rest and is_flat("vdl_stage", "vdl_cell") else path


def corner():
    """Name, supply (V) and temperature (C) of the corner this run is at."""
    return os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def deck(title, body, levels=("tdc_core.spice",)):
    """A whole deck: title, the sign-off's header and cells, the SPICE levels named, the body and .end."""
    header, netlist, _ = environment()
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{SPICE / name}"' for name in levels]
    return "\n".join(lines + [body.strip(), ".end", ""])


def _start(name, text, folder, raw):
    path = folder / f"{name}.sp"
    path.write_text(text)
    argv = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [path.name]
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log


def _finish(name, process, log, folder, minutes):
    try:
        process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise SimulationError(f"{folder / name}.sp: ngspice had not finished in its time limit") from None
    finally:
        log.close()
    return _read(name, folder, process.returncode)


def _read(name, folder, returncode):
    """(printed values, log text) from a finished deck's log in the folder; an error line, a non-zero exit or a
    failed measure raises."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    where = folder / f"{name}.log"
    if returncode != 0 or (error := _ERROR.search(text)):
        found = _ERROR.search(text)
        raise SimulationError(f"{folder / name}.sp: ngspice " + (f"said: {found.group(0).strip()}" if found else
                                                                   f"exited with {returncode}") + f"; see {where}")
    if failed := [a or b for a, b in _FAILED.findall(text)]:
        raise SimulationError(f"{folder / name}.sp: the measure {failed[0]} found nothing; see {where}")
    return {key.lower(): float(value) for key, value in _VALUE.findall(text)}, text


# --- Decks shared between the benches of one sign-off run (docs/failures.md F49) -----------------------------
# conv and lsb both run the trim search at each corner, and the model's nominal run the same trim curves and often
# the same array check: the same decks on the same netlists. The first bench to reach such a deck runs it; any
# other bench of the same sign-off run that asks for it waits while it runs, then takes copies of its log and raw
# file. The key is the deck's text less its title line, with each included file's content (less its comment
# lines) in place of its name, so two run folders' copies of one corner's header and netlist match, and no two
# mismatch samples match (each header holds its own seed). The store lies in the sign-off's own run tree, which
# every sign-off run empties first: nothing is taken from an earlier run. Only a run that finished cleanly is
# stored; one that failed leaves nothing, and the next bench to ask runs the deck itself.


def _store(folder):
    """The shared store of a run folder (build/signoff/NAME/spec/BENCH/RUN): build/signoff/NAME/spec/shared_decks,
    made if it is not there yet."""
    store = Path(folder).resolve().parent.parent / "shared_decks"
    store.mkdir(parents=True, exist_ok=True)
    return store


@functools.lru_cache(maxsize=None)
def _content(path):
    """sha256 of a file's lines less its comment lines ('*' first): what the simulator reads of it."""
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def _key(text, raw, folder):
    """The store's key of a deck (see above); a deck run for its raw file and one run for its log differ. A file
    that a d_cosim model loads from the run folder (sim_args) counts by its content too."""
    digest = hashlib.sha256(b"raw\n" if raw else b"log\n")
    for line in text.splitlines()[1:]:
        found = re.match(r'\s*\.include\s+"([^"]+)"\s*$', line, re.I)
        if found and Path(found[1]).is_file():
            line = f".include {_content(str(Path(found[1]).resolve()))}"
        for loaded in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', line):
            path = Path(folder) / loaded
            line += f" {hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else 'absent'}"
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:40]


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _claim(store, key):
    """'done' when the store holds the deck's clean run, 'busy' while another live process runs it, 'mine' when
    this process has taken it to run (its lock file holds this process's id)."""
    if (store / f"{key}.log").exists():
        return "done"
    lock = store / f"{key}.lock"
    try:
        handle = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
    except FileExistsError:
        try:
            owner = int(lock.read_text().strip() or "0")
        except (OSError, ValueError):
            return "busy"
        if owner and not _alive(owner):        # its owner ended without finishing it: a stale lock
            lock.unlink(missing_ok=True)
            return _claim(store, key)
        return "busy"
    os.write(handle, str(os.getpid()).encode())
    os.close(handle)
    if (store / f"{key}.log").exists():        # stored between the look and the lock
        lock.unlink(missing_ok=True)
        return "done"
    return "mine"


def _publish(store, key, name, folder, raw, clean):
    """After this process's run of a deck it claimed: store its log and raw file when it finished cleanly, then
    release the lock either way."""
    try:
        if clean:
            if raw:
                shutil.copyfile(folder / raw, store / f"{key}.raw.part")
                os.replace(store / f"{key}.raw.part", store / f"{key}.raw")
            (store / f"{key}.from").write_text(f"{folder / name}.sp\n")
            shutil.copyfile(folder / f"{name}.log", store / f"{key}.log.part")
            os.replace(store / f"{key}.log.part", store / f"{key}.log")   # the log last: its presence means done
    finally:
        (store / f"{key}.lock").unlink(missing_ok=True)


def _take(store, key, name, text, folder, raw):
    """The stored run of the same deck, copied into the folder under this deck's own names: (values, log)."""
    (folder / f"{name}.sp").write_text(text)
    if raw:
        shutil.copyfile(store / f"{key}.raw", folder / raw)
    shutil.copyfile(store / f"{key}.log", folder / f"{name}.log")
    owner = (store / f"{key}.from").read_text().strip()
    (folder / f"{name}.shared").write_text(f"{name}.log and its raw file are copies of the run of the same deck, "
                                           f"{owner}, in this sign-off run (clivern.spicerun, F49)\n")
    print(f"note: {name}: the same deck ran as {owner} in this sign-off run; its log and raw file are taken", flush=True)
    return _read(name, folder, 0)


def run(name, text, folder=None, minutes=20, raw=None):
    """Run one deck in batch mode in the folder; returns (printed values {name: float}, log text).

    raw names a binary raw file for the saved vectors (ngspice -r). Any error line, a non-zero exit, a
    measure that failed or a time-out raises SimulationError. A deck that another bench of the same sign-off
    run has run is taken from it, and one that it is running is waited for (run_many's, the shared store above).
    """
    return run_many([(name, text, raw)], folder, minutes, workers=1)[0]


def run_many(jobs, folder=None, minutes=20, workers=None):
    """Run several decks side by side, one ngspice process (one thread) each: jobs is [(name, text, raw)].
    At most `workers` run at once (all of them when None); the next starts as one ends. A deck that another
    bench of the same sign-off run has run is taken from it, and one that it is running waits for it (the
    shared store above). Returns their (values, log) in order; the first failure raises once all that were
    started have ended."""
    folder = Path(folder or environment()[2])
    store = _store(folder)
    workers = workers or len(jobs)
    waiting = [(number, name, text, raw, _key(text, raw, folder)) for number, (name, text, raw) in enumerate(jobs)]
    running, results, failure, busy = [], [None] * len(jobs), None, {}
    while waiting or running:
        for entry in list(waiting):
            if failure or len(running) >= workers:
                break
            number, name, text, raw, key = entry
            state = _claim(store, key)
            if state == "busy":                    # another bench runs it: this deck's time limit runs from now
                if time.monotonic() - busy.setdefault(number, time.monotonic()) > minutes * 60:
                    failure = SimulationError(f"{folder / name}.sp: the same deck, run by another bench, had not "
                                              f"finished in this deck's time limit")
                continue
            waiting.remove(entry)
            if state == "done":
                try:
                    results[number] = _take(store, key, name, text, folder, raw)
                except SimulationError as error:
                    failure = failure or error
                continue
            try:
                running.append((number, name, raw, key, *_start(name, text, folder, raw), time.monotonic()))
            except BaseException:
                _publish(store, key, name, folder, raw, False)
                raise
        if failure:
            waiting = []
        time.sleep(0.2)
        for entry in [entry for entry in running if entry[4].poll() is not None
                      or time.monotonic() - entry[6] > minutes * 60]:
            running.remove(entry)
            number, name, raw, key, process, log, started = entry
            left = max(0.01, minutes - (time.monotonic() - started) / 60)
            clean = False
            try:
                results[number] = _finish(name, process, log, folder, left)
                clean = True
            except SimulationError as error:
                failure = failure or error
            finally:
                _publish(store, key, name, folder, raw, clean)
    if failure:
        raise failure
    return results


def operating_point(name, body, levels=()):
    """{node: volts} of every node at the circuit's operating point (the deck's body with no analysis)."""
    _, log = run(name, deck(f"clivern operating point: {name}", body + "\n.control\nop\nprint all\n.endc\n", levels))
    return {node: float(value) for node, value in re.findall(r"(?m)^\s*([\w.\[\]]+)\s*=\s*([-+\d.eE]+)\s*$", log)}


def read_raw(path):
    """{vector name in lower case: numpy array} from an ngspice binary raw file of one real transient."""
    blob = Path(path).read_bytes()
    head, marker, body = blob.partition(b"Binary:\n")
    if not marker:
        raise SimulationError(f"{path}: not a binary ngspice raw file")
    text = head.decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", text)[1]:
        raise SimulationError(f"{path}: complex data; only a transient is read here")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", text.split("\nVariables:", 1)[1], re.M)[:count]
    data = np.frombuffer(body[: points * count * 8], dtype="<f8")
    if data.size != points * count:
        raise SimulationError(f"{path}: cut short ({data.size} of {points * count} numbers)")
    data = data.reshape(points, count)
    # ngspice may write a time point twice at a breakpoint: keep the later of each pair.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name.lower(): data[keep, k] for k, name in enumerate(names)}


def pwl_edges(rises, falls, vdd, edge=30e-12, start_low=True):
    """A PWL list (text) for a square wave that rises at each time of rises and falls at each of falls, edge 0-100%."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level, points = (0 if start_low else 1), ["0 " + ("0" if start_low else f"{vdd}")]
    for time, new in events:
        if new == level:
            continue
        points.append(f"{time:.15g} {vdd if level else 0}")
        points.append(f"{time + edge:.15g} {vdd if new else 0}")
        level = new
    return " ".join(points)


def iref_source():
    """The reference that feeds the iref pin in every transient bench: 10 uA sunk from vdda, and 1 pF to ground
    for the source's own output capacitance and the pin's wire. With the current alone, the iref node was held
    by device capacitance only, and two of 60 mismatch runs of the arb bench stopped there with 'Timestep too
    small ... trouble with node iref' (docs/failures.md F24)."""
    return "iiref vdda iref dc 10u\nciref iref 0 1p"


def trim_sources(trim_s, trim_p, vdd, prefix=""):
    """DC sources for the 4-bit trim pins at vdda levels: trim_s[3:0] and trim_p[3:0]."""
    lines = []
    for name, code in (("trim_s", trim_s), ("trim_p", trim_p)):
        if not 0 <= code <= 15:
            raise ValueError(f"{name} = {code} is not a 4-bit code")
        lines += [f"v{prefix}{name}{bit} {prefix}{name}[{bit}] 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    return "\n".join(lines)


def trim_pins(prefix=""):
    return " ".join(f"{prefix}trim_s[{bit}]" for bit in (3, 2, 1, 0)) + " " + " ".join(f"{prefix}trim_p[{bit}]" for bit in (3, 2, 1, 0))


def bench_main(main):
    """Run a command bench's main(); a failed simulation or a missing figure prints 'error: ...' and exits 1,
    so the sign-off takes the run as failed, never as a figure."""
    try:
        code = main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}")
        code = 1
    sys.exit(code)
