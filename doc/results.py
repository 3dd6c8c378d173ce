#!/usr/bin/env python3
"""Datasheet results table from a signoff run."""
import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results: written by doc/results.py; do not edit by hand -->"
END = "<!-- results: end -->"


class ResultsError(ValueError):
    """A run's files that the table cannot be made from."""


def read_values(path):
    """{row: {corner: [values]}} and {row: unit} from a run's spec/values.csv."""
    try:
        rows = plots.read_values(path)
    except plots.PlotError as e:
        raise ResultsError(str(e)) from None
    values, units = {}, {}
    for rec in rows:
        corner = rec["where"].split()[0] if rec["where"].split() else ""
        if corner not in CORNERS:
            raise ResultsError(f"{path}: no corner in {rec['where']!r}")
        values.setdefault(rec["row"], {}).setdefault(corner, []).append(rec["value"])
        units[rec["row"]] = rec["unit"]
    return values, units


def span(vals):
    """'a' or 'lo..hi' of a list, four significant digits."""
    lo, hi = min(vals), max(vals)
    fmt = lambda x: f"{x:.5g}"  # noqa: E731
    return fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)}..{fmt(hi)}"


def limit_text(spec):
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    text = f"{lo}..{hi}" if lo is not None and hi is not None else (
        f">= {lo}" if lo is not None else f"<= {hi}")
    return f"{text} {unit}".strip()


def specs(config):
    """The rows of a configuration and the files it includes, in order."""
    out = []
    with open(config, "rb") as f:
        data = tomllib.load(f)
    if "include" in data:
        out += specs(ROOT / data["include"])
    return out + data.get("spec", [])


def states(report):
    try:
        data = json.loads(pathlib.Path(report).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ResultsError(f"{report}: {e}") from None
    items = data.get("checks", {}).get("spec", {}).get("items")
    if items is None:
        raise ResultsError(f"{report}: no spec check")
    return {it["name"]: it["status"] for it in items}


def within(spec, vals):
    lo, hi = spec.get("min"), spec.get("max")
    return all((lo is None or v >= lo) and (hi is None or v <= hi) for v in vals)


def pending_keys(path):
    """Rows named open in signoff/pending (NAME:spec:ROW keys)."""
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()[0].split(":") if line.strip() and not line.startswith("#") else []
        if len(parts) == 3 and parts[1] == "spec":
            keys.add(parts[2])
    return keys


def row_state(spec, status, runs, is_open):
    """A row's state: signoff's status, or a stretch row's values against its limits.

    An error (a run that gave no value, a record that could not be read) is
    said as such, never as a miss or as not run.
    """
    if spec.get("stretch"):
        return ("met" if within(spec, runs) else "missed") + " (stretch)" if runs else "not run"
    st = {"pass": "met", "fail": "missed", "error": "error"}.get(status, "not run")
    if st in ("missed", "error") and is_open:
        st += ", open (signoff/pending)"
    return st


def table(config, run_dir, source, pending=ROOT / "signoff" / "pending"):
    run_dir = pathlib.Path(run_dir)
    values, _ = read_values(run_dir / "spec" / "values.csv")
    state = states(run_dir / "report.json")
    is_open = pending_keys(pending)
    lines = ["| row | limit | tt | ss_cold | ff_hot | state |",
             "|---|---|---|---|---|---|"]
    for s in specs(config):
        name = s["name"]
        per = values.get(name, {})
        cells = [span(per[c]) if c in per else "" for c in CORNERS]
        runs = [v for vals in per.values() for v in vals]
        st = row_state(s, state.get(name), runs, name in is_open)
        lines.append(f"| {name} | {limit_text(s)} | " + " | ".join(cells) + f" | {st} |")
    lines.append("")
    lines.append(f"Source: {source}.")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default=str(ROOT / "signoff" / "kudmon.toml"))
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "kudmon"),
                    help="the signoff run's folder (spec/values.csv, report.json)")
    ap.add_argument("--source", required=True, help="the run's name, said under the table")
    ap.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    a = ap.parse_args(argv)
    try:
        body = table(a.config, a.run, a.source)
    except ResultsError as e:
        sys.exit(f"results.py: {e}")
    doc = pathlib.Path(a.doc)
    text = doc.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"results.py: {doc} has no results markers")
    doc.write_text(pattern.sub(lambda m: f"{BEGIN}\n{body}\n{END}", text))
    print(f"results.py: wrote the table into {doc}")


if __name__ == "__main__":
    main()
