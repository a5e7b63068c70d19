"""ngspice runs outside signoff: block decks while designing, and the decks of command benches."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hoyladder.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath {root} )
"""


class SimulationError(RuntimeError):
    pass


def corners():
    """The locked corners, then the crossings that only `make crossings` runs."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            found.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    return found


def header(corner):
    """Model and corner lines for one locked corner, as signoff writes them."""
    models = KIT / "models"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    with open(ROOT / "signoff" / "hoyladder.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def cell_netlist(leaves_only=False):
    """Every cell, or only the leaf cells that signoff lists (benches include the levels above)."""
    if leaves_only:
        return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in leaf_cells())
    return "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder; return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=KIT, root=ROOT))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or any(
        marker in log for marker in ("Error:", "ERROR", "doAnalyses:", "simulation(s) aborted", "Timestep too small", "timestep too small")
    )
    if failed:
        raise SimulationError(f"{deck_path}: ngspice failed, see {folder / (name + '.log')}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block deck at one locked corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner = corners()[args.corner]
    deck = pathlib.Path(args.deck)
    text = deck.read_text().split("\n", 1)
    body = text[0] + "\n" + header(corner) + cell_netlist() + (text[1] if len(text) > 1 else "")
    folder = pathlib.Path(args.out or ROOT / "build" / "blocks" / f"{deck.stem}.{args.corner}")
    try:
        log = run(body, folder, deck.stem)
    except SimulationError as error:
        print(error, file=sys.stderr)
        log_path = folder / f"{deck.stem}.log"
        if log_path.exists():
            print(log_path.read_text()[-4000:], file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
