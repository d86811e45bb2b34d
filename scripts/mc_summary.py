#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mc_summary.py  Offset and yield statistics of the mc runs
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib

CONFIDENCE = 0.95
CONFIDENCE_TEXT = f"{100 * CONFIDENCE:g} %"
OFFSET = "vos_mv"
PASS = "pass"
LIMITED = ("gain_db", "ugf_mhz", "pm_deg", "idd_ua", "settle_ns")
FIGURES = (OFFSET, PASS) + LIMITED
RECORD_KEYS = ("folder", "log", "commit", "started", "finished", "command", "status")
LOGS = ("run.log", "post.log")
SHOWN_PROBLEMS = 10

NUMBER = re.compile(r"[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?")
SAMPLE = re.compile(r"(.+)_sample_([1-9][0-9]*)")
# A voided ngspice run leaves its figures in the log ahead of the error, so
# the log is searched for these lines as well as read for figures.
FAILED_RUN = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|doAnalyses:|^Traceback ", re.IGNORECASE)


class Problem(Exception):
    pass


# ============================================================================
# Statistics
# ============================================================================

def gamma_lower(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-16:
                return total * scale
        raise ArithmeticError(f"gamma series did not converge at a={a}, x={x}")

    # continued fraction of Q(a, x), modified Lentz
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for index in range(1, 10000):
        an = -index * (index - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        h *= step
        if abs(step - 1) < 1e-16:
            return 1 - scale * h
    raise ArithmeticError(f"gamma fraction did not converge at a={a}, x={x}")


def chi2_cdf(x, freedom):
    return gamma_lower(freedom / 2, x / 2)


def chi2_quantile(probability, freedom):
    if not 0 < probability < 1:
        raise ValueError(f"chi-square probability {probability} is outside 0 to 1")
    if freedom < 1:
        raise ValueError(f"chi-square needs at least 1 degree of freedom, not {freedom}")
    low, high = 0.0, float(freedom)
    while chi2_cdf(high, freedom) < probability:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Two-sided interval of the true sigma from a sample sigma (n - 1)."""
    if samples < 2:
        raise ValueError(f"a sigma needs at least 2 samples, not {samples}")
    tail = (1 - confidence) / 2
    freedom = samples - 1
    low = sigma * math.sqrt(freedom / chi2_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2_quantile(tail, freedom))
    return low, high


def binomial_tail(passed, samples, probability):
    """Probability of at least PASSED passes of SAMPLES at PROBABILITY, 0 < p < 1."""
    total = 0.0
    for count in range(passed, samples + 1):
        total += math.exp(math.lgamma(samples + 1) - math.lgamma(count + 1)
                          - math.lgamma(samples - count + 1)
                          + count * math.log(probability)
                          + (samples - count) * math.log1p(-probability))
    return total


def yield_lower_bound(passed, samples, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound of the pass probability."""
    if samples < 1 or not 0 <= passed <= samples:
        raise ValueError(f"pass count {passed} of {samples} samples is out of range")
    if passed == 0:
        return 0.0
    alpha = 1 - confidence
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_tail(passed, samples, middle) < alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mean_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# ============================================================================
# Limits
# ============================================================================

def read_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise Problem(f"cannot read limits {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Problem(f"{path}: {error}")

    rows = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        name = figure.rsplit(".", 1)[-1]
        if name not in FIGURES:
            continue
        row.setdefault("name", figure)
        if name in rows:
            raise Problem(f"{path}: rows {rows[name]['name']} and {row['name']} both judge {name}")
        for bound in ("min", "max"):
            if bound in row and (isinstance(row[bound], bool) or not isinstance(row[bound], (int, float))):
                raise Problem(f"{path}: {bound} of row {row['name']} is not a number")
        rows[name] = row
    missing = [name for name in FIGURES if name not in rows]
    if missing:
        raise Problem(f"{path}: no row judges {', '.join(missing)}")

    for name in LIMITED:
        row = rows[name]
        if ("min" in row) == ("max" in row):
            raise Problem(f"{path}: row {row['name']} needs exactly one of min and max to pick a worst {name}")
    offset = rows[OFFSET]
    if offset.get("statistic") != "sigma" or "max" not in offset:
        raise Problem(f"{path}: row {offset['name']} is no maximum of the sigma of {OFFSET}")
    if rows[PASS].get("statistic") != "mean" or "min" not in rows[PASS]:
        raise Problem(f"{path}: row {rows[PASS]['name']} is no minimum of the mean of {PASS}")
    corners = offset.get("corners")
    if not corners:
        raise Problem(f"{path}: row {offset['name']} names no corners")
    return rows, corners


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


# ============================================================================
# Runs
# ============================================================================

def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Problem(f"cannot read run record {path}: {error.strerror}")
    record = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        value = value.strip()
        if key not in RECORD_KEYS:
            raise Problem(f"{path}, line {number}: unknown key '{key}'")
        if key in record:
            raise Problem(f"{path}, line {number}: {key} given twice")
        if not value:
            raise Problem(f"{path}, line {number}: {key} has no value")
        record[key] = value
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise Problem(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9]+", record["status"]):
        raise Problem(f"{path}: status '{record['status']}' is no exit status")
    for key in ("folder", "log"):
        record[key] = os.path.join(os.path.dirname(path), record[key])
    return record


# signoff sim also exits non-zero on a missed row, which is a result and not
# a failed run, so each corner must instead have its line of figures in the
# log. A line of another shape fails, so a change of format never passes.
def read_sim_log(path, bench, corners):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Problem(f"cannot read the signoff sim log {path}: {error.strerror}")
    problems = []
    for corner in corners:
        head = f"{bench} {corner} mismatch: "
        found = [line[len(head):] for line in lines if line.startswith(head)]
        if len(found) != 1:
            problems.append(f"{path} has {len(found)} lines '{head.strip()}', not 1")
        elif not re.search(rf"(^|, ){OFFSET}=", found[0]) or "fail" in found[0].lower():
            problems.append(f"{corner}: signoff sim says {found[0]}")
    return problems


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise Problem(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Problem(f"{where}: '{text}' is out of range")
    return value


def read_sample(folder, where):
    figures = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            if name == "run.log":
                raise Problem(f"{where}: no run.log")
            continue
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
        for number, line in enumerate(lines, 1):
            if FAILED_RUN.search(line):
                raise Problem(f"{where}: the run failed, {name} line {number}: {line.strip()}")
            fields = line.split()
            if len(fields) < 2 or fields[0] not in FIGURES or fields[1] != "=":
                continue
            if len(fields) != 3:
                raise Problem(f"{where}: garbled line in {name}, line {number}: {line.strip()}")
            if fields[0] in figures:
                raise Problem(f"{where}: {fields[0]} printed twice")
            figures[fields[0]] = parse_number(fields[2], f"{where}, {fields[0]} in {name}")

    if PASS not in figures:
        raise Problem(f"{where}: no '{PASS} = 0 or 1' was printed, so no yield can be counted")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise Problem(f"{where}: no {', '.join(missing)} printed")
    if figures[PASS] not in (0.0, 1.0):
        raise Problem(f"{where}: {PASS} is {figures[PASS]:g}, neither 0 nor 1")
    return figures


def read_corners(folder, bench, corners, samples):
    """The figures of every sample, as {corner: [figures of sample 1, ...]}."""
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise Problem(f"no run folder {runs}")
    found = {corner: {} for corner in corners}
    strays = []
    for entry in sorted(os.listdir(runs)):
        match = SAMPLE.fullmatch(entry)
        if not match or match.group(1) not in found:
            strays.append(entry)
            continue
        found[match.group(1)][int(match.group(2))] = os.path.join(runs, entry)
    if strays:
        raise Problem(f"{runs} holds runs that are no sample of the corners asked for: {', '.join(strays)}")

    problems = []
    figures = {}
    for corner in corners:
        indices = sorted(found[corner])
        if indices != list(range(1, samples + 1)):
            problems.append(f"{corner}: {len(indices)} sample runs in {runs}, not samples 1 to {samples}")
            continue
        figures[corner] = []
        for index in indices:
            try:
                figures[corner].append(read_sample(found[corner][index], f"{corner} sample {index}"))
            except Problem as problem:
                problems.append(str(problem))
    return figures, problems


# ============================================================================
# Summary
# ============================================================================

def worst(values, row):
    """Index and value of the worst sample; the first one on a tie."""
    if row is None:
        pick = max(range(len(values)), key=lambda index: abs(values[index]))
    elif "min" in row:
        pick = min(range(len(values)), key=lambda index: values[index])
    else:
        pick = max(range(len(values)), key=lambda index: values[index])
    return pick, values[pick]


def past(value, row):
    # A lone maximum met only by a negative value is a turned sign, as in
    # benches/pass.py.
    if "min" in row:
        return value < row["min"]
    return value > row["max"] or value < 0


def claim(samples, row):
    counts = sorted({row.get("samples", samples), samples})
    bounds = [f"{100 * yield_lower_bound(count, count):.1f} % for {count} samples" for count in counts]
    return (f"No yield of {100 * row['min']:g} % is claimed from {' or '.join(map(str, counts))} samples. "
            f"With no failed sample, the lower bound at {CONFIDENCE_TEXT} confidence is {' and '.join(bounds)}. "
            f"The {row['name']} row asks for a mean pass {limit_text(row)}.")


def summary(record, rows, corners, samples, figures):
    offset = rows[OFFSET]
    yield_row = rows[PASS]
    unit = offset.get("unit", "")
    bench = offset["figure"].split(".")[0]
    netlist = "schematic" if "--schematic" in record["command"].split() else "extracted netlist"
    lines = [
        f"# aartil_ota mismatch Monte Carlo, {samples} samples",
        "",
        "Generated by scripts/mc_summary.py from the runs of make mc200.",
        "",
        "## 1 Run",
        "",
        f"The {bench} bench was run through signoff sim on the {netlist} with {samples} fixed-seed "
        f"mismatch samples at each corner of the {offset['name']} row, as given in the table below. "
        "A failed run stops this summary, so an exit status other than 0 comes from the row verdicts "
        f"of signoff sim, which are in {os.path.basename(record['log'])}.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Commit | {record['commit']} |",
        f"| Command | `{record['command']}` |",
        f"| Started | {record['started']} |",
        f"| Finished | {record['finished']} |",
        f"| Exit status | {record['status']} |",
        f"| Corners | {', '.join(corners)} |",
        "",
        "## 2 Offset",
        "",
        f"The mean and sigma (n - 1) of {OFFSET} over the samples are given in the table below. "
        f"The interval of sigma is two-sided at {CONFIDENCE_TEXT}, from the chi-square distribution "
        f"with n - 1 degrees of freedom. The {offset['name']} row asks for a sigma {limit_text(offset)}.",
        "",
        f"| Corner | Samples | Mean | Sigma | Sigma, {CONFIDENCE_TEXT} interval |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        values = [sample[OFFSET] for sample in figures[corner]]
        mean, sigma = mean_sigma(values)
        low, high = sigma_interval(sigma, len(values))
        shown_mean = f"{mean:.3f}".replace("-0.000", "0.000")
        lines.append(f"| {corner} | {len(values)} | {shown_mean} {unit} | {sigma:.3f} {unit} "
                     f"| {low:.3f} {unit} to {high:.3f} {unit} |")

    lines += [
        "",
        "## 3 Yield",
        "",
        f"A sample passes when the bench prints {PASS} = 1, that is when its "
        f"{', '.join(LIMITED[:-1])} and {LIMITED[-1]} meet their rows. The offset is not part of it. "
        f"The pass count k of n samples and its one-sided {CONFIDENCE_TEXT} lower bound (Clopper-Pearson) "
        "are given in the table below.",
        "",
        "| Corner | Passed | Share | Lower bound |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        passed = sum(int(sample[PASS]) for sample in figures[corner])
        count = len(figures[corner])
        lines.append(f"| {corner} | {passed} of {count} | {passed / count:.4f} "
                     f"| {yield_lower_bound(passed, count):.4f} |")
    lines += [
        "",
        claim(samples, yield_row),
        "",
        "## 4 Worst values",
        "",
        f"The worst value of each figure over the samples is given in the table below, with the sample that "
        f"gave it and the number of samples past the limit of the figure's row. For {OFFSET} the worst is the "
        "largest magnitude.",
        "",
        "| Figure | Limit | Corner | Worst | Sample | Past the limit |",
        "|---|---|---|---|---|---|",
    ]
    for name in (OFFSET,) + LIMITED:
        row = rows[name]
        limit = f"sigma {limit_text(row)}" if name == OFFSET else limit_text(row)
        for corner in corners:
            values = [sample[name] for sample in figures[corner]]
            index, value = worst(values, None if name == OFFSET else row)
            count = "" if name == OFFSET else str(sum(past(other, row) for other in values))
            shown = f"{value:.2f} {row.get('unit', '')}".strip()
            lines.append(f"| {name} | {limit} | {corner} | {shown} | {index + 1} | {count} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Offset and yield statistics of the mc runs of make mc200.")
    parser.add_argument("record", help="run record written by make mc200, naming the signoff sim folder")
    parser.add_argument("--samples", type=int, required=True, help="samples asked for at each corner")
    parser.add_argument("--limits", required=True, help="limits file of the rows (signoff/ota.limits.toml)")
    parser.add_argument("--out", required=True, help="summary to write")
    option = parser.parse_args(argv)

    if os.path.exists(option.out):
        os.remove(option.out)
    try:
        if option.samples < 2:
            raise Problem(f"--samples is {option.samples}, and a sigma needs at least 2")
        rows, corners = read_limits(option.limits)
        record = read_record(option.record)
        bench = rows[OFFSET]["figure"].split(".")[0]
        problems = read_sim_log(record["log"], bench, corners)
        figures, sample_problems = read_corners(record["folder"], bench, corners, option.samples)
        problems += sample_problems
    except Problem as problem:
        print(f"error: {problem}")
        return 1
    if problems:
        for problem in problems[:SHOWN_PROBLEMS]:
            print(f"error: {problem}")
        if len(problems) > SHOWN_PROBLEMS:
            print(f"error: and {len(problems) - SHOWN_PROBLEMS} more")
        return 1

    text = summary(record, rows, corners, option.samples, figures)
    os.makedirs(os.path.dirname(option.out) or ".", exist_ok=True)
    scratch = f"{option.out}.tmp"
    with open(scratch, "w") as handle:
        handle.write(text)
    os.replace(scratch, option.out)
    print(f"mc_summary.py: wrote {option.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
