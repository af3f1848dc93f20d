#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BEGIN = "<!-- results table: written by doc/results_table.py from the run named above -->"
END = "<!-- end of results table -->"


def rows():
    locked = tomllib.loads((ROOT / "signoff/gielo.limits.toml").read_text()).get("spec", [])
    own = tomllib.loads((ROOT / "signoff/gielo.toml").read_text()).get("spec", [])
    return [(s, False) for s in locked] + [(s, True) for s in own]


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"error: {path} is missing: no sign-off run of signoff/gielo.toml there")
    out = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            try:
                where, row, value = r["where"], r["row"], float(r["value"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"error: {path}: unreadable line {r}")
            corner = where.split(",")[0].split(" sample")[0].strip()
            if corner not in CORNERS:
                sys.exit(f"error: {path}: unknown corner in '{where}'")
            out.setdefault((row, corner), []).append((where, value))
    return out


def cell(spec, found):
    """One corner's figure of a row: its sigma, its worst sample, or its one value."""
    if not found:
        return None, ""
    if spec.get("statistic"):
        where, v = found[0]
        n = re.search(r"of (\d+) samples", where)
        return v, f"{v:.4g} ({spec['statistic']} of {n.group(1) if n else '?'})"
    vals = [v for _, v in found]
    if "min" in spec and "max" in spec:
        # a window: the sample farthest outside it, or nearest its edge
        v = min(vals, key=lambda x: min(x - spec["min"], spec["max"] - x))
    else:
        v = max(vals) if "max" in spec else min(vals)
    return v, f"{v:.4g}" + (f" (worst of {len(vals)})" if len(vals) > 1 else "")


MARGIN = ("The margin column gives the distance of the worst corner's figure from its limit, positive inside "
          "the limit, in the row's unit and, where the limit is a nonzero level in a linear unit, as a share of "
          "the limit.")


def margin(spec, figures):
    """The worst corner's distance from the limit (positive inside it), as a table cell."""
    if not figures:
        return ""
    dist = []
    for corner, v in figures:
        if "min" in spec:
            dist.append((v - spec["min"], corner, spec["min"]))
        if "max" in spec:
            dist.append((spec["max"] - v, corner, spec["max"]))
    d, corner, limit = min(dist, key=lambda x: x[0])
    text = f"{d:.4g}" + (f" at {corner}" if len(figures) > 1 else "")
    unit = spec.get("unit", "")
    if limit != 0 and unit and "db" not in unit.lower():
        text += f" ({100 * d / abs(limit):.0f} %)"
    return text


def table(run):
    got = values(run)
    pending = (ROOT / "signoff/pending").read_text()
    lines = [MARGIN, "", "| row | limit | " + " | ".join(CORNERS) + " | margin | status |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for spec, own in rows():
        name = spec["name"]
        lim = " ".join(x for x in (f"≥ {spec['min']}" if "min" in spec else "",
                                   f"≤ {spec['max']}" if "max" in spec else "") if x)
        texts, bad, any_value, figures = [], [], False, []
        for c in CORNERS:
            v, text = cell(spec, got.get((name, c)))
            texts.append(text)
            if v is None:
                continue
            any_value = True
            figures.append((c, v))
            if ("min" in spec and v < spec["min"]) or ("max" in spec and v > spec["max"]):
                bad.append(c)
        if not any_value:
            listed = re.search(rf"^gielo:spec:{name}\s+not built", pending, re.M)
            status = "not built" if listed else ("not built (stretch row)" if spec.get("stretch") else "no figure")
        else:
            status = "met" if not bad else "unmet at " + ", ".join(bad)
        unit = spec.get("unit", "")
        label = ("own: " if own else "") + name + (f" ({unit})" if unit else "")
        if "estimate" in spec.get("about", ""):
            label += ", an estimate"
        lines.append(f"| {label} | {lim} | " + " | ".join(texts) + f" | {margin(spec, figures)} | {status} |")
    return "\n".join(lines)


def wall_times(run):
    spans, cpu = {}, {}
    for log in sorted((run / "spec").glob("*/*/command.log")):
        bench = log.parent.parent.name
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(r"^(\w+_(wall_s|cpu_s|cpu_min|core_min))\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                into = spans if m.group(2) == "wall_s" else cpu
                scale = 1 if m.group(2).endswith("_min") else 1 / 60
                into.setdefault(f"{bench}.{m.group(1)}", []).append(float(m.group(3)) * scale)
    if not spans:
        sys.exit(f"error: no *_wall_s figure in {run}/spec/*/*/command.log")
    text = "Wall time of the command benches in that run, least to most over the corners: " + "; ".join(
        f"{k} {min(v):.0f} to {max(v):.0f} min" for k, v in sorted(spans.items())) + "."
    if cpu:
        text += ("\n\nCPU time of their simulations where a bench prints it, least to most over the corners and the "
                 "sum: ") + "; ".join(f"{k} {min(v):.0f} to {max(v):.0f} min, {sum(v):.0f} in all"
                                      for k, v in sorted(cpu.items())) + "."
    return text


def main():
    ap = argparse.ArgumentParser(description="The README's results table from a sign-off run of "
                                 "signoff/gielo.toml, printed or written between the README's marker lines.")
    ap.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/gielo"), help="the run's folder")
    ap.add_argument("--readme", default=None, help="the README to write it into")
    a = ap.parse_args()
    run = Path(a.run)
    text = table(run) + "\n\n" + wall_times(run)
    if not a.readme:
        print(text)
        return
    readme = Path(a.readme)
    body = readme.read_text()
    if BEGIN not in body or END not in body:
        sys.exit(f"error: {readme} lacks the marker lines of the results table")
    head, rest = body.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


if __name__ == "__main__":
    main()
