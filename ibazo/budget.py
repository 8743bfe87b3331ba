"""python -m ibazo.budget --corner NAME: the threshold spread at 100 pA, term by term."""

import argparse
import json
import math
import os
import subprocess
import sys
import tomllib

from ibazo import blocks, model

LIMITS = "signoff/ibazo.limits.toml"
CONFIGURATION = "signoff/ibazo.toml"
LAYOUT = "build/gds/core.gds"
SIGMA_ROW = "threshold_sigma_on"


class BudgetError(Exception):
    pass


def limits(root):
    with open(os.path.join(root, LIMITS), "rb") as handle:
        return tomllib.load(handle)


def known_corners(root):
    return [corner["name"] for corner in limits(root)["corner"]]


def sigma_limit(root):
    rows = [row for row in limits(root)["spec"] if row["name"] == SIGMA_ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BudgetError(f"{LIMITS} has no single row {SIGMA_ROW} with a max")
    return rows[0]["max"]


def simulate(root, corner, seed=0):
    """The model's block runs at one corner, through signoff; returns their folder."""
    if not os.path.isfile(os.path.join(root, LAYOUT)):
        result = subprocess.run(["make", "-s", LAYOUT], cwd=root)
        if result.returncode != 0:
            raise BudgetError(f"make {LAYOUT} failed")
    out = os.path.join("build", "budget", corner if seed == 0 else f"{corner}_seed{seed}")
    command = ["signoff", "sim", CONFIGURATION, "model_blocks", "--corner", corner, "--samples", "0", "--out", out]
    command += ["-D", f"model_seed={seed}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    folder = os.path.join(root, out, "spec", "model_blocks", corner)
    if result.returncode != 0:
        raise BudgetError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return folder


def load(folder):
    path = os.path.join(folder, "blocks.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError:
        raise BudgetError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None


def table(figures, corner, limit):
    out, spread = blocks.predictions(figures)
    variance_on = spread.total_on_mv**2
    variance_off = spread.total_off_mv**2
    lines = [
        f"Threshold spread at 100 pA, {corner}, from the model's block runs ({out['mv_per_point']:.3f} mV at vdiff a point)",
        "",
        "| Term | From | ON mV | ON points | ON share | OFF mV | OFF points | OFF share |",
        "|---|---|---|---|---|---|---|---|",
    ]
    rows = [(term.name, term.source, term.on_mv**2, term.off_mv**2) for term in spread.terms]
    rows.append(("covariance of the sampled terms", spread.terms[0].source, spread.covariance_on, spread.covariance_off))
    for name, source, on, off in rows:
        share_on = 100 * on / variance_on if variance_on else 0.0
        share_off = 100 * off / variance_off if variance_off else 0.0
        # a negative covariance shows as a negative root
        on_mv = math.copysign(math.sqrt(abs(on)), on)
        off_mv = math.copysign(math.sqrt(abs(off)), off)
        lines.append(
            f"| {name} | {source} | {on_mv:.3f} | {spread.points(on_mv):.3f} | {share_on:.1f}% "
            f"| {off_mv:.3f} | {spread.points(off_mv):.3f} | {share_off:.1f}% |"
        )
    lines.append(
        f"| total | | {spread.total_on_mv:.3f} | {spread.sigma_on:.3f} | 100% "
        f"| {spread.total_off_mv:.3f} | {spread.sigma_off:.3f} | 100% |"
    )
    lines += [
        "",
        f"Specification: sigma at most {limit:g} points; the model gives {spread.sigma_on:.2f} (ON) and {spread.sigma_off:.2f} (OFF).",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazo.budget")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", help="a model bench's run folder with blocks.json, in place of new block runs")
    parser.add_argument("--seed", type=int, default=0, help="draw the samples as signoff sim --seed does")
    arguments = parser.parse_args(argv)
    root = os.getcwd()
    corners = known_corners(root)
    if arguments.corner not in corners:
        print(f"budget: error: unknown corner '{arguments.corner}'; known corners: {', '.join(corners)}", file=sys.stderr)
        return 2
    try:
        folder = arguments.run or simulate(root, arguments.corner, arguments.seed)
        lines = table(load(folder), arguments.corner, sigma_limit(root))
    except (BudgetError, model.ModelError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
