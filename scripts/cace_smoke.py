#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cace_smoke.py  One CACE parameter at the typical conditions
# ----------------------------------------------------------------------------
"""Usage: cace_smoke.py DATASHEET PARAMETER OUTPUT
       cace_smoke.py --summary CSV FIGURE...

Runs CACE headless on the schematic for PARAMETER of DATASHEET, with its
conditions set back to the default ones (tt, 27 C, 3.3 V), and writes every
figure of the parameter as "name = number" to OUTPUT/figures.txt. It fails
when CACE exits with an error, when the run leaves no simulation summary and
when a figure is missing or not a number. With --summary it only reads the
figures from a summary that CACE wrote.

Runs with the python of the CACE environment, which has PyYAML.
"""

import csv
import glob
import math
import os
import shutil
import subprocess
import sys

VERSION = "2.13."
JOBS = "2"


class SmokeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_summary(path, figures):
    """Figures of the single run in CACE's simulation_summary.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SmokeError(f"cannot read {path}: {error.strerror}")
    if len(rows) != 2:
        raise SmokeError(f"{path}: {len(rows)} lines, expected a header and one run")
    header, values = rows
    if len(values) != len(header):
        raise SmokeError(f"{path}: {len(header)} columns in the header, {len(values)} in the run")

    result = {}
    for figure in figures:
        if figure not in header:
            raise SmokeError(f"{path}: no figure {figure}")
        text = values[header.index(figure)]
        try:
            value = float(text)
        except ValueError:
            raise SmokeError(f"{path}: {figure} is '{text}', not a number")
        if not math.isfinite(value):
            raise SmokeError(f"{path}: {figure} is {text}")
        result[figure] = value
    return result


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def smoke_datasheet(datasheet_path, parameter, output):
    import yaml

    with open(datasheet_path) as handle:
        datasheet = yaml.safe_load(handle)
    parameters = datasheet.get("parameters") or {}
    if parameter not in parameters:
        raise SmokeError(f"{datasheet_path}: no parameter {parameter}")
    chosen = parameters[parameter]
    chosen["conditions"] = {}
    chosen.pop("plot", None)
    datasheet["parameters"] = {parameter: chosen}

    # The copy lives in OUTPUT, so its root and folders are made absolute.
    root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(datasheet_path)),
                                         datasheet["paths"].get("root", ".")))
    paths = datasheet["paths"]
    for key in list(paths):
        paths[key] = os.path.join(root, paths[key]) if key != "root" else root
    paths["netlist"] = os.path.join(output, "netlist")
    paths["runs"] = os.path.join(output, "runs")
    paths["documentation"] = os.path.join(output, "doc")

    tool = chosen.get("tool", {}).get("ngspice", {})
    figures = [name for name in tool.get("variables", []) if name is not None]
    figures += [name for name in tool.get("script_variables") or [] if name is not None]
    if not figures:
        raise SmokeError(f"{datasheet_path}: parameter {parameter} names no figures")

    copy = os.path.join(output, "smoke.yaml")
    with open(copy, "w") as handle:
        yaml.safe_dump(datasheet, handle, allow_unicode=True, sort_keys=False)
    return copy, figures


def run_cace(copy, parameter, output):
    cace = os.path.join(os.path.dirname(sys.executable), "cace")
    try:
        version = subprocess.run([cace, "--version"], capture_output=True, text=True).stdout.split()
    except OSError as error:
        raise SmokeError(f"cannot run {cace}: {error.strerror}")
    if len(version) != 2 or not version[1].startswith(VERSION):
        raise SmokeError(f"{cace} is {' '.join(version) or 'silent'}, {VERSION}x is needed")

    # CI starts with an empty HOME, and xschem will not run without ~/.xschem.
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=os.path.join(output, "home"))
    os.makedirs(os.path.join(output, "home", ".xschem"))

    log = os.path.join(output, "cace.log")
    with open(log, "w") as handle:
        status = subprocess.run([cace, copy, "-p", parameter, "-s", "schematic", "-j", JOBS,
                                 "--no-plot", "--no-progress-bar"],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise SmokeError(f"cace exited with status {status}, see {log}")

    # CACE exits 0 on a datasheet that it cannot read, so the run folder is
    # the proof that it ran.
    summaries = glob.glob(os.path.join(output, "runs", "RUN_*", "parameters", parameter,
                                       "simulation_summary.csv"))
    if len(summaries) != 1:
        raise SmokeError(f"{len(summaries)} simulation summaries of {parameter} under {output}/runs, see {log}")
    return summaries[0]


def main(arguments):
    try:
        if arguments[:1] == ["--summary"] and len(arguments) > 2:
            figures = read_summary(arguments[1], arguments[2:])
            for name, value in figures.items():
                print(f"{name} = {value:.10g}")
            return 0
        if len(arguments) != 3 or arguments[0].startswith("-"):
            print(__doc__.split("\n\n")[0], file=sys.stderr)
            return 2

        datasheet_path, parameter, output = arguments
        output = os.path.abspath(output)
        shutil.rmtree(output, ignore_errors=True)
        os.makedirs(output)
        copy, names = smoke_datasheet(datasheet_path, parameter, output)
        figures = read_summary(run_cace(copy, parameter, output), names)
    except SmokeError as error:
        print(f"cace_smoke.py: {error}", file=sys.stderr)
        return 1
    except (OSError, KeyError, TypeError, AttributeError) as error:
        print(f"cace_smoke.py: cannot read {arguments[0]}: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.10g}" for name, value in figures.items()]
    with open(os.path.join(output, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
