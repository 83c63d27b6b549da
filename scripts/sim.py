"""Run a plain ngspice deck of benches/ in a folder of its own.

Under signoff the corner header and the cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Run by hand (python3 scripts/sim.py DECK --corner tt), the
header is written from the kit's corner libraries and the cells are every
leaf file in circuits/.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TOP = "spanlock.sp"

# Corners of the specification, for runs by hand only
HAND_CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2, temp=27),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.14, temp=125),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.26, temp=-40),
}

# Passive corners for crossings by hand (--res, --cap)
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def hand_header(corner, vdd=None, temp=None, res=None, cap=None):
    c = HAND_CORNERS[corner]
    for passive in (res, cap):
        if passive is not None and passive not in PASSIVE_CORNERS:
            raise SimError(f"unknown passive corner '{passive}', expected one of {PASSIVE_CORNERS}")
    res_lib = c["res"] if res is None else f"res_{res}"
    cap_lib = c["cap"] if cap is None else f"cap_{cap}"
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {corner} (by hand)",
        f".lib {models}/cornerMOSlv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib {res_lib}",
        f".lib {models}/cornerCAP.lib {cap_lib}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def hand_cells(names=None):
    if names:
        paths = [CIRCUITS / f"{name}.sp" for name in names]
    else:
        paths = [p for p in sorted(CIRCUITS.glob("*.sp")) if p.name != TOP]
    return "\n".join(path.read_text() for path in paths)


def prepare(rundir, header_text=None, cells_text=None):
    """Fill a run folder with corner.spice, cells.spice, top.spice and .spiceinit."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if header_text is None:
        if header_path:
            header_text = Path(header_path).read_text()
        else:
            raise SimError("no corner header: run under signoff or give --corner")
    if cells_text is None:
        if netlist_path:
            cells_text = Path(netlist_path).read_text()
        else:
            raise SimError("no cell netlist: run under signoff or give --corner")
    (rundir / "corner.spice").write_text(header_text)
    (rundir / "cells.spice").write_text(cells_text)
    if (CIRCUITS / TOP).exists():
        shutil.copy(CIRCUITS / TOP, rundir / "top.spice")
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {osdi / name}" for name in OSDI]
    (rundir / ".spiceinit").write_text("\n".join(init) + "\n")
    return rundir


def corner_vdd(rundir):
    text = (Path(rundir) / "corner.spice").read_text()
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not found:
        raise SimError("corner header has no vdd parameter")
    return float(found.group(1))


def write_deck(rundir, name, text, params=None):
    """Copy a deck into the run folder, with .param lines set from params."""
    for key, value in (params or {}).items():
        assignment = re.compile(rf"(^\.param\b[^\n]*?\s){re.escape(key)}\s*=\s*[^\s]+", re.M | re.I)
        if assignment.search(text):
            text = assignment.sub(lambda m: f"{m.group(1)}{key}={value}", text, count=1)
        else:
            title, rest = text.split("\n", 1)
            text = f"{title}\n.param {key}={value}\n{rest}"
    path = Path(rundir) / name
    path.write_text(text)
    return path


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def run(rundir, deck, log=None):
    """Run ngspice in batch on deck inside rundir; return the printed 'name = value' pairs."""
    rundir = Path(rundir)
    log = log or rundir / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=rundir,
                              stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if proc.returncode != 0:
        raise SimError(f"ngspice failed on {deck} (exit {proc.returncode}), see {log}")
    for bad in ("Error", "error:", "Timestep too small", "aborted", "Transient solution failed",
                "no simulations run", "doAnalyses:"):
        for line in text.splitlines():
            if bad in line and "measure" not in line.lower():
                raise SimError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    values = {}
    for line in text.splitlines():
        found = MEAS.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="deck in benches/")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=PASSIVE_CORNERS, help="rppd corner in place of the corner's own")
    parser.add_argument("--cap", choices=PASSIVE_CORNERS, help="cmim corner in place of the corner's own")
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--cells", help="comma-separated blocks for a run by hand (default: all)")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    rundir = Path(args.dir or f"build/hand/{deck.stem}")
    if args.corner:
        cells = args.cells.split(",") if args.cells else None
        prepare(rundir, hand_header(args.corner, args.vdd, args.temp, args.res, args.cap), hand_cells(cells))
    else:
        prepare(rundir)
    params = dict(p.split("=", 1) for p in args.param)
    path = write_deck(rundir, deck.name, deck.read_text(), params)
    values = run(rundir, path)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
