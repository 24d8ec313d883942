"""Table of the crossing runs under build/crossings: each row's worst figure, its limit and the CPU time."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CROSSINGS = ("ss_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low")


def rows(table):
    lines = table.read_text().splitlines()[2:]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{table}: unparsed line {line!r}")
        about, limit, worst, unit, _where, _least, _greatest, status = cells
        # the doubled-wire rows repeat the single-load figure here (the runs pin cwire)
        if "wire loads doubled" in about:
            continue
        yield about, limit, f"{worst} {unit}".strip(), status


def main():
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "crossings"
    print("| crossing | bench | row | worst | limit | status | CPU min |")
    print("|---|---|---|---|---|---|---|")
    logs = [log for crossing in CROSSINGS for log in sorted((base / crossing).glob("*.log"))]
    for log in logs:
        crossing, bench = log.parent.name, log.stem
        cpu_file = log.with_suffix(".cpu")
        cpu = "?"
        if cpu_file.is_file() and cpu_file.read_text().split():
            user, system = cpu_file.read_text().split()[-2:]
            cpu = f"{(float(user) + float(system)) / 60:.1f}"
        table = log.parent / bench / "spec" / "table.md"
        if not table.is_file():
            print(f"| {crossing} | {bench} | no table: the run failed | | | see {log} | {cpu} |")
            continue
        for about, limit, worst, status in rows(table):
            print(f"| {crossing} | {bench} | {about} | {worst} | {limit} | {status} | {cpu} |")


if __name__ == "__main__":
    main()
