import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


@dataclass
class RunResult:
    log: str
    measures: dict = field(default_factory=dict)
    folder: Path = None


CORNERS = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

FATAL_TEXT = ("Error", "ERROR", "error:", "singular matrix", "Timestep too small", "doAnalyses")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+\w+\s*=.*)?\s*$")

# ngspice reports a failed measure in one of these forms
FAILED_MEASURE = (
    re.compile(r"Error:\s*measure\s+(\S+)"),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed"),
    re.compile(r"^\s*([A-Za-z_][\w.]*)\s*[:=]\s*failed"),
)


def has_single_thread(deck_text):
    in_control = False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control and re.fullmatch(r"set\s+num_threads\s*=\s*1", word):
            return True
    return False


def failed_measure(line):
    for pattern in FAILED_MEASURE:
        match = pattern.search(line)
        if match:
            return match.group(1).lower()
    return None


def run(deck_text, folder, name, timeout_s=300, may_fail=()):
    if not has_single_thread(deck_text):
        raise MeasurementError(f"deck {name}: the control block must contain 'set num_threads=1'")
    if not re.fullmatch(r"[\w.-]+", name):
        raise MeasurementError(f"bad deck name {name!r}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)

    # Outside a signoff run, give ngspice the same start-up settings that signoff gives it:
    # the kit's models need HSPICE compatibility for their finger and scale handling.
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())

    # Warnings go to stderr unbuffered and could land inside an echoed line, so the two
    # streams are read apart and the warnings follow the output in the log.
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, errors="replace",
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"deck {name}: ngspice timed out after {timeout_s} s") from None
    except OSError as error:
        raise MeasurementError(f"deck {name}: cannot start ngspice ({error})") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"deck {name}: ngspice exited with code {done.returncode}\n{tail(log)}")

    # failed measures
    allowed = {measure.lower() for measure in may_fail}
    failed = set()
    for line in log.splitlines():
        measure = failed_measure(line)
        if measure is None:
            continue
        if measure not in allowed:
            raise MeasurementError(f"deck {name}: measure {measure} failed: {line.strip()}")
        failed.add(measure)

    # fatal log lines
    for line in log.splitlines():
        if failed_measure(line) in failed:
            continue
        if any(text in line for text in FATAL_TEXT):
            raise MeasurementError(f"deck {name}: ngspice reported: {line.strip()}")

    measures = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    for measure in failed:
        measures.pop(measure, None)
    return RunResult(log=log, measures=measures, folder=folder)


def tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def read_table(path, ncols=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        width = ncols
        if width is None:
            width = len(rows[0]) if rows else len(row)
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: first column is not strictly increasing")
    return table


def corner_lib(corner):
    if corner not in CORNERS:
        raise MeasurementError(f"unknown corner {corner!r}, expected one of {' '.join(CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise MeasurementError(f"model library {library} not found")
    return library.parent


# LOCAL CORNERS
# Outside a signoff run the corner comes from the locked limits file, and its model files
# are included one by one, which loads faster than the kit's .lib call.
def local_corner(name, limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {limits}: {error}") from None
    for corner in corners:
        if corner.get("name") == name:
            return corner
    known = " ".join(corner.get("name", "?") for corner in corners)
    raise MeasurementError(f"unknown corner {name!r}, expected one of {known}")


def local_header(name, limits=LIMITS):
    corner = local_corner(name, limits)
    models = corner_lib(corner["process"])
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = f"res_{res if res != 'nom' else 'typical'}__cap_{cap if cap != 'nom' else 'typical'}"
    files = [f"continuous/parameters_fet_{corner['process']}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner['process']}.spice",
              f"corners/{corner['process']}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param {switch}" for switch in
             ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {models / file}" for file in files]
    return lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"], corner


def header_and_netlist(leaf_files=(), corner="tt"):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None and netlist is None:
        lines, _ = local_header(corner)
        for leaf in leaf_files:
            if not Path(leaf).is_file():
                raise MeasurementError(f"circuit file {leaf} not found")
            lines.append(f".include {leaf}")
        return lines

    if header is None or netlist is None:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    for variable, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not Path(path).is_file():
            raise MeasurementError(f"{variable} file {path} not found")
    return [f".include {header}", f".include {netlist}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.spice",
                                     description="Run one ngspice deck and print its measures.")
    parser.add_argument("deck")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--timeout", type=float, default=300)
    parser.add_argument("--may-fail", nargs="*", default=())
    args = parser.parse_args(argv)
    try:
        deck = Path(args.deck)
        try:
            text = deck.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {deck}: {error.strerror}") from None
        folder = args.folder or deck.parent
        result = run(text, folder, deck.stem, args.timeout, args.may_fail)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for measure, value in result.measures.items():
        print(f"{measure} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
