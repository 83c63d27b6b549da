"""Logic bench: controller reset test, and its self-checking bench around the stand-in and the model."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# The bench around the model runs on a fixed parameter file and bias start-up
# table: it checks the controller's sequences, not a corner. The model bench
# runs the same controller on each corner's own block figures.
MODEL_PARAMS = sim.ROOT / "tests" / "cases" / "model_params_example.txt"
MODEL_BIAS_START = sim.ROOT / "tests" / "cases" / "bias_start_example.txt"

NAMES = "checks|failures|reset_unknown_outputs"
FIGURE = re.compile(rf"^\s*({NAMES})\s*=\s*(\d+)\s*$")
NAMED = re.compile(rf"^\s*({NAMES})\b")


class LogicError(RuntimeError):
    pass


def bench_figures(text, wanted):
    """The last value of each wanted figure printed by a testbench."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
        elif NAMED.match(line):
            raise LogicError(f"garbled figure line: {line.strip()!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LogicError(f"testbench printed no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def run_target(target, build, log, extra=()):
    """make one rtl target into build and return its log. The testbenches exit
    non-zero on a failed check, so the printed figures decide, not the exit code."""
    command = ["make", "-s", f"RTL_BUILD={build}", target, *extra]
    with open(log, "w") as out:
        subprocess.run(command, cwd=sim.ROOT, stdout=out, stderr=subprocess.STDOUT)
    return Path(log).read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/logic").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    build = rundir / "rtl"
    if not MODEL_PARAMS.exists():
        raise LogicError(f"missing parameter file {MODEL_PARAMS}")
    if not MODEL_BIAS_START.exists():
        raise LogicError(f"missing bias start-up table {MODEL_BIAS_START}")

    started = time.process_time()
    figures = {}
    text = run_target("rtl-reset", build, rundir / "reset.log")
    figures.update(bench_figures(text, ["reset_unknown_outputs"]))

    text = run_target("rtl-bench", build, rundir / "bench_standin.log")
    standin = bench_figures(text, ["checks", "failures"])

    text = run_target("rtl-bench-model", build, rundir / "bench_model.log",
                         [f"MODEL_PARAMS={MODEL_PARAMS}", f"MODEL_BIAS_START={MODEL_BIAS_START}"])
    model = bench_figures(text, ["checks", "failures"])

    figures["standin_checks"] = standin["checks"]
    figures["standin_failures"] = standin["failures"]
    figures["model_checks"] = model["checks"]
    figures["model_failures"] = model["failures"]
    figures["failures"] = standin["failures"] + model["failures"]
    children = os.times()
    figures["cpu_s"] = time.process_time() - started + children.children_user + children.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
