#!/usr/bin/env python3
# =============================================================================
# figures.py                every run of signoff sim printed its figures
# =============================================================================

import argparse
import re
import sys


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def runs(text, benches):
    for line in text.splitlines():
        label, colon, summary = line.partition(": ")
        if colon and label.split(" ", 1)[0] in benches:
            yield label, summary


def problems(text, figures):
    wanted = {}
    for figure in figures:
        bench, _, name = figure.partition(".")
        wanted.setdefault(bench, []).append(name)

    found = dict.fromkeys(wanted, 0)
    missing = []
    for label, summary in runs(text, wanted):
        bench = label.split(" ", 1)[0]
        found[bench] += 1
        if re.match(r"\d+ of \d+ runs failed", summary):
            missing.append(f"{label}: {summary}")
            continue
        for name in wanted[bench]:
            if not re.search(rf"(?:^|, ){re.escape(name)}={NUMBER}(?:\.\.{NUMBER})?(?:\(|,|$)", summary):
                missing.append(f"{label}: no {name} ({summary})")

    missing += [f"{bench}: no run reported" for bench, count in found.items() if not count]
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail unless every run in a signoff sim log printed its figures.")
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("figures", nargs="+", metavar="BENCH.NAME")
    args = parser.parse_args(argv)

    try:
        with open(args.log) as stream:
            text = stream.read()
    except OSError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 2

    missing = problems(text, args.figures)
    for line in missing:
        print(f"figures.py: {args.log}: {line}", file=sys.stderr)

    # missed rows are printed, never failed
    benches = {figure.partition(".")[0] for figure in args.figures}
    for line in text.splitlines():
        if line.startswith("row ") or line.split(" ", 1)[0] in benches:
            print(line)

    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
