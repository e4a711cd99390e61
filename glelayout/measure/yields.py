# ==============================================================================
#  yields.py    Yield of every row over mismatch samples
# ==============================================================================

import argparse
import math
import os
import re
import sys

from ..design.records import read_toml

CONFIG = os.path.join("signoff", "integrator_1v8.toml")
RUN = os.path.join("build", "signoff", "mc500")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class YieldError(Exception):
    """The run or the configuration does not hold what the report needs."""


STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")


def rows(config=CONFIG):
    """Every row of the configuration and the files it includes that gates
    the run: name -> (bench, figure, min, max, statistic). A row with no
    statistic holds every sample."""
    found = {}
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = read_toml(path, "configuration")
        except ValueError as error:
            raise YieldError(str(error))
        included = data.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            load(item)
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            name, figure = row.get("name"), str(row.get("figure", ""))
            if "." not in figure:
                continue
            if row.get("min") is None and row.get("max") is None:
                raise YieldError(f"{path}: row {name!r} has no min or max")
            statistic = row.get("statistic")
            if statistic is not None and statistic not in STATISTICS:
                raise YieldError(f"{path}: row {name!r} has an unknown statistic {statistic!r}")
            bench, _, value = figure.partition(".")
            found[name] = (bench, value, row.get("min"), row.get("max"), statistic)
    load(config)
    return found


def figures(folder):
    """name -> value of every figure that a run printed, deck and post
    script alike; a figure printed twice keeps its last value."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def samples(run, bench):
    """The figures of every mismatch sample of a bench, in sample order."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        return []
    named = [(int(m.group(2)), name) for name in os.listdir(folder)
             if (m := SAMPLE.match(name))]
    return [figures(os.path.join(folder, name)) for _, name in sorted(named)]


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def statistic_of(values, statistic, low, high):
    """The figure that a statistic row judges, as signoff reads it: 3sigma
    is the mean plus three sample standard deviations against a max, and
    the mean less them against a min."""
    count = len(values)
    mean = sum(values) / count
    if statistic == "mean":
        return mean
    if count < 2:
        raise YieldError(f"a {statistic} needs at least two samples, not {count}")
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    if statistic == "sigma":
        return sigma
    if statistic == "sigma/mean":
        if mean == 0:
            raise YieldError("sigma/mean of samples whose mean is 0")
        return sigma / mean
    return mean + 3 * sigma if high is not None else mean - 3 * sigma


def tally(limits, run, count):
    """row -> (met, runs, worst) for every row whose bench ran `count`
    samples. A row with a statistic gives met as 1 or 0 and, as worst, the
    statistic over the samples. A sample that printed no value of the
    figure, or a value that is not finite, fails the report."""
    result = {}
    for name, (bench, figure, low, high, statistic) in limits.items():
        found = samples(run, bench)
        if not found:
            continue
        if len(found) != count:
            raise YieldError(f"bench {bench} ran {len(found)} samples, not {count}")
        values = []
        for number, printed in enumerate(found, 1):
            value = printed.get(figure)
            if value is None or not math.isfinite(value):
                raise YieldError(f"{bench} sample {number} printed no value of {figure}")
            values.append(value)
        if statistic:
            value = statistic_of(values, statistic, low, high)
            result[name] = (int(meets(value, low, high)), len(values), value)
            continue
        met = sum(meets(v, low, high) for v in values)
        worst = min(values) if low is not None else max(values)
        result[name] = (met, len(values), worst)
    if not result:
        raise YieldError(f"{run}: no row has samples in the run")
    return result


def report(result, limits):
    lines = [f"{'row':22} {'figure':20} {'limit':>10} {'runs':>6} {'met':>6} {'yield':>8} {'worst':>10}"]
    for name, (met, runs, worst) in sorted(result.items()):
        bench, figure, low, high, statistic = limits[name]
        limit = f">= {low:g}" if low is not None else f"<= {high:g}"
        if statistic:
            verdict = "met" if met else "unmet"
            lines.append(f"{name:22} {bench + '.' + figure:20} {limit:>10} {runs:6d} "
                         f"{statistic:>6} {verdict:>8} {worst:10.5g}")
            continue
        lines.append(f"{name:22} {bench + '.' + figure:20} {limit:>10} {runs:6d} {met:6d} "
                     f"{met / runs:8.1%} {worst:10.5g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.measure.yields")
    parser.add_argument("run", nargs="?", default=RUN, help="the signoff sim output folder")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--samples", type=int, default=500)
    args = parser.parse_args(argv)
    try:
        limits = rows(args.config)
        result = tally(limits, args.run, args.samples)
    except YieldError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(report(result, limits)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
