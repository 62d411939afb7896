#!/usr/bin/env python3
"""Write the README's results table from a sign-off run's values.csv."""

import collections
import csv
import sys
import tomllib
from pathlib import Path

from crossings import judge, limit_text


def place(where):
    return where.replace(" temp=105", "").replace(" wake_count=8", "")


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    values = collections.defaultdict(dict)
    with open(root / "build/signoff/zamtune/spec/values.csv") as table:
        for entry in csv.DictReader(table):
            values[entry["row"]][entry["where"]] = float(entry["value"])

    # Rows of the locked limits, then the project's own
    rows = []
    for name in ("signoff/zamtune.limits.toml", "signoff/zamtune.toml"):
        rows += tomllib.loads((root / name).read_text()).get("spec", [])

    print("| Row | Limit | Values by corner | Status |")
    print("|---|---|---|---|")
    for row in rows:
        found = values.get(row["name"])
        if not found:
            print(f"| {row['name']} | {limit_text(row)} | not measured | pending |")
            continue
        if any("sample" in where for where in found):
            ordered = sorted(found.values())
            shown = f"{len(ordered)} samples at tt: {ordered[0]:.4g} to {ordered[-1]:.4g}"
        else:
            shown = ", ".join(f"{place(where)} {value:.4g}" for where, value in found.items())
        outside = [where for where, value in found.items() if judge(row, value) == "missed"]
        status = "stretch, " if row.get("stretch") else ""
        if not outside:
            status += "met"
        else:
            status += "not met" if row.get("stretch") else "pending"
            status += f" ({len(outside)} of {len(found)} outside)"
        print(f"| {row['name']} | {limit_text(row)} | {shown} | {status} |")


if __name__ == "__main__":
    main()
