import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

DECK = Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
SWITCH = re.compile(r"^FEOL(\s*)=(\s*)false\b")

# A report without these sections comes from a run whose FEOL section was off.
STANDS_IN_FOR = ("hvdifftap.18", "hvdifftap.24")


class Failure(Exception):
    pass


def kit_deck(pdk_root):
    if not pdk_root:
        raise Failure("PDK_ROOT is not set, so the kit's full KLayout deck cannot be found")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise Failure(f"{deck}: the kit's full KLayout deck is missing")
    return deck


def write_deck(source, target):
    """Copy the deck with its FEOL switch turned on, the one line changed."""
    lines = source.read_text().splitlines(keepends=True)
    switches = [number for number, line in enumerate(lines) if SWITCH.match(line)]
    if len(switches) != 1:
        raise Failure(f"{source}: {len(switches)} lines read 'FEOL = false', where the deck has one")
    number = switches[0]
    lines[number] = SWITCH.sub(r"FEOL\1=\2true", lines[number], count=1)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(lines))


def run_deck(deck, gds, report, log):
    """Run the deck over one GDS. Paths are made absolute, because KLayout takes a relative report
    path from the GDS's folder, and an error while the report is saved still exits with status 0."""
    if not gds.is_file():
        raise Failure(f"{gds}: the GDS is missing")
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck.resolve()), "-rd", f"input={gds.resolve()}",
               "-rd", f"report={report.resolve()}"]
    try:
        with open(log, "w") as out:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise Failure("klayout is not on PATH")
    if status != 0:
        raise Failure(f"{gds}: klayout exited with status {status}, log in {log}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("ERROR")]
    if errors:
        raise Failure(f"{gds}: klayout reported {errors[0]}, log in {log}")


def read_report(report):
    """Markers of each rule in a report database, failing where the report is missing or unread."""
    if not report.is_file():
        raise Failure(f"{report}: the report is missing")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise Failure(f"{report}: cannot be read as a report database ({str(error).strip()})")
    counts = {}
    for category in database.each_category():
        counts[category.name()] = counts.get(category.name(), 0) + category.num_items()
    missing = [rule for rule in STANDS_IN_FOR if rule not in counts]
    if missing:
        raise Failure(f"{report}: has no section for {' and '.join(missing)}, so the FEOL section did not run")
    unfiled = database.num_items() - sum(counts.values())
    if unfiled:
        counts["outside any rule"] = unfiled
    return counts


def summary(counts):
    markers = sum(counts.values())
    rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()) if count)
    return markers, f"{markers} markers ({rules})" if markers else "0 markers"


def check(layouts, out, pdk_root):
    """Run the deck over each layout; return the failures, each a line."""
    deck = out / "sky130A_feol.lydrc"
    write_deck(kit_deck(pdk_root), deck)

    stems = [gds.stem for gds in layouts]
    repeated = sorted({stem for stem in stems if stems.count(stem) > 1})
    if repeated:
        raise Failure(f"layouts named {', '.join(repeated)} are given twice, and their reports would share a name")

    failures = []
    total = 0
    for gds in layouts:
        try:
            run_deck(deck, gds, out / f"{gds.stem}.lyrdb", out / f"{gds.stem}.log")
            markers, line = summary(read_report(out / f"{gds.stem}.lyrdb"))
        except Failure as failure:
            print(f"{gds.stem}: failed: {failure}")
            failures.append(str(failure))
            continue
        print(f"{gds.stem}: {line}")
        total += markers
        if markers:
            failures.append(f"{gds.stem}: {line}")
    print(f"drc-feol: {len(layouts)} layouts, {total} markers, {len(failures)} failed")
    return failures


def main():
    parser = argparse.ArgumentParser(
        description="Run the kit's full KLayout deck with its FEOL section on over each GDS, failing on any marker.")
    parser.add_argument("--out", required=True, type=Path, help="folder for the deck copy, reports and logs")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    arguments = parser.parse_args()
    try:
        failures = check(arguments.layouts, arguments.out, os.environ.get("PDK_ROOT"))
    except Failure as failure:
        print(f"drc-feol: failed: {failure}")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
