"""Table of the benches' figures at the crossed corners, from the run logs of `make crossed`."""
import glob
import os
import re
import sys

# figures of each bench that the table shows, in its columns
FIGURES = {
    "stability": ["pm_deg", "ugf_mhz"],
    "sleep": ["idd_ua"],
    "offset": ["data_mv", "edge_mv"],
    "trim": ["code", "residue_pct", "drift_pct"],
    "acquire": ["code", "errors", "lock_ui", "residual_pct"],
}

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogError(RuntimeError):
    """A run log is missing, or lacks a figure, or holds a figure that is not a number."""


def figures(text, names):
    """The last value printed as `name = number` for each of `names`."""
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise LogError("%s is not a number: %r" % (m.group(1), m.group(2)))
    missing = [n for n in names if n not in found]
    if missing:
        raise LogError("no figure %s in the log" % ", ".join(missing))
    return found


def table(root, corners, benches):
    rows = ["| bench | figure | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners)]
    failed = []
    for bench in benches:
        values = {}
        for corner in corners:
            # a run at a set rate has the rate in its folder's name; a deck's figures are in
            # run.log, a command bench's in command.log
            logs = [p for pattern in (corner, corner + "_rate_ppm_*")
                    for name in ("run.log", "command.log")
                    for p in glob.glob(os.path.join(root, "*", "spec", bench, pattern, name))]
            try:
                if len(logs) != 1:
                    raise LogError("%d run logs, not one" % len(logs))
                values[corner] = figures(open(logs[0]).read(), FIGURES[bench])
            except (OSError, LogError) as e:
                failed.append("%s at %s: %s" % (bench, corner, e))
                values[corner] = None
        for name in FIGURES[bench]:
            cells = ["failed" if values[c] is None else "%g" % values[c][name] for c in corners]
            rows.append("| %s | %s | %s |" % (bench, name, " | ".join(cells)))
    return rows, failed


def main(argv):
    root, corners, benches = argv[1], argv[2].split(","), argv[3].split(",")
    rows, failed = table(root, corners, benches)
    print("\n".join(rows))
    for f in failed:
        print("\nFailed: %s" % f)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
