"""The gain register through the kit's stock OpenROAD flow, and the figures of its own reports."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "ledrix_gain_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
PICTURE = ROOT / "doc" / "plots" / "ledrix_gain_ctrl_routing.png"
# the report of each corner and the json's worst come from one session, so they agree to their printed digits
AGREEMENT_NS = 1e-3
# a slack this large means that no path was timed
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


def design_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def run_flow(work, cores):
    """Runs the flow from synthesis to the final report into an emptied work folder; returns its run time."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock OpenROAD flow")
    for name in ("make", "yosys", "openroad"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")
    return seconds


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r} is not a number")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} = {value} is not a count")
    return int(value)


def slack(value, what):
    if abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{what} of {value:g} ns: no path was timed")
    return value


def corner_slack(path):
    """Worst setup and hold slack of each corner, from lines such as `setup slow 6.090377`."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.match(r"^(setup|hold) (\w+) (\S+)$", line.strip())
        if not match:
            raise FlowError(f"{path}: garbled line: {line.strip()}")
        check, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: garbled line: {line.strip()}") from None
        if not math.isfinite(value) or (check, corner) in slacks:
            raise FlowError(f"{path}: garbled or repeated line: {line.strip()}")
        slacks[check, corner] = slack(value, f"{check} slack at {corner}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    if len(slacks) != 2 * len(CORNERS):
        raise FlowError(f"{path}: a corner other than {' and '.join(CORNERS)}")
    return slacks


def flow_figures(work):
    """Violations after detailed routing, slack at each corner and the worst, cells and area."""
    logs = design_folder(work, "logs")
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    route_metrics = read_metrics(route)
    final_metrics = read_metrics(final)
    corners = corner_slack(design_folder(work, "reports") / "6_corner_slack.rpt")

    figures = {"violations": count(route_metrics, "detailedroute__route__drc_errors", route)
               + count(route_metrics, "detailedroute__antenna__violating__nets", route)}
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(corners[check, corner] for corner in CORNERS)
        reported = slack(number(final_metrics, key, final), f"{check} slack")
        if abs(worst - reported) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst:.4f} ns of the corners against {reported:.4f} ns in {final}")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = corners[check, corner]
    figures["cells"] = count(final_metrics, "finish__design__instance__count__stdcell", final)
    figures["cell_area_um2"] = number(final_metrics, "finish__design__instance__area__stdcell", final)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def picture(work, target=PICTURE, width=550):
    """The flow's own picture of the routed block, shrunk to a small palette PNG."""
    from PIL import Image, PngImagePlugin

    source = design_folder(work, "reports") / "final_routing.webp.png"
    if not source.is_file():
        raise FlowError(f"{source}: missing, run the flow first")
    image = Image.open(source).convert("RGB")
    image = image.resize((width, round(image.height * width / image.width)), Image.LANCZOS)
    target.parent.mkdir(parents=True, exist_ok=True)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", "generated by make flow-png (logic/flow.py) from the flow's final_routing picture")
    image.quantize(colors=128).save(target, optimize=True, pnginfo=text)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=("run", "read", "picture"), default="run",
                        help="run the flow and read it (default), read an earlier run, or draw its picture")
    parser.add_argument("--work", default=str(WORK), help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    try:
        if arguments.action == "picture":
            print(f"wrote {picture(arguments.work)}", file=sys.stderr)
            return
        if arguments.action == "run":
            seconds = run_flow(arguments.work, arguments.cores)
            print(f"flow took {seconds:.0f} s", file=sys.stderr)
        print_figures(flow_figures(arguments.work))
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
