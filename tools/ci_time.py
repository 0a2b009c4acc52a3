"""Run times of a whole `signoff run`, from the logs that signoff leaves in its output folders.

signoff writes each command it starts as NAME.log.cmd and its output as NAME.log beside it. The
command file is written when the run is queued, and the log is created when the run starts, so a
run's time is the log's last write less its creation (the file system's birth time). A fault's
nested `signoff run` is not counted itself, because the runs inside its folder are. Each run holds
one core, so the sum is the CPU time that the whole check needs.

    python3 -m tools.ci_time build/signoff/vitaclock build/signoff/vco build/signoff/cp
"""
import os
import subprocess
import sys


class TimeError(ValueError):
    """The run times cannot be read."""


def log_times(path):
    """Creation and last write of a file (s), from stat's birth time; fails where the file system
    keeps none."""
    done = subprocess.run(["stat", "-c", "%W %Y", path], capture_output=True, text=True)
    try:
        born, written = (int(x) for x in done.stdout.split())
    except ValueError:
        raise TimeError("stat gave no times for %s: %s" % (path, (done.stdout + done.stderr).strip()))
    if done.returncode or born <= 0:
        raise TimeError("the file system keeps no creation time for %s" % path)
    return born, written


def runs(folder, times=log_times):
    """(path of the run's log less its extension, seconds) for every command signoff ran under
    folder, nested fault runs excepted."""
    if not os.path.isfile(os.path.join(folder, "report.json")):
        raise TimeError("%s has no report.json: the configuration did not run" % folder)
    out = []
    for top, _, files in os.walk(folder):
        for name in files:
            if not name.endswith(".log.cmd"):
                continue
            cmd = os.path.join(top, name)
            log = cmd[:-len(".cmd")]
            with open(cmd) as f:
                text = f.read()
            if "signoff run " in text:
                continue
            if not os.path.isfile(log):
                raise TimeError("%s has no log: the run did not end" % cmd)
            born, written = times(log)
            seconds = written - born
            if seconds < 0:
                raise TimeError("%s was last written before it was created" % log)
            out.append((os.path.relpath(log, os.path.dirname(folder))[:-len(".log")], seconds))
    if not out:
        raise TimeError("no runs under %s" % folder)
    return out


def group(path):
    """The table's row of a run: configuration, then the bench of a spec run, the fault, or the
    check's folder."""
    parts = path.split(os.sep)
    if "faults" in parts:
        return "%s fault %s" % (parts[0], parts[parts.index("faults") + 1])
    if "spec" in parts and len(parts) > parts.index("spec") + 1:
        return "%s %s" % (parts[0], parts[parts.index("spec") + 1])
    return "%s %s" % (parts[0], parts[1] if len(parts) > 2 else "other")


def main(folders, times=log_times):
    if not folders:
        raise TimeError("no output folders given")
    every = []
    for folder in folders:
        every += runs(folder.rstrip(os.sep), times)
    rows = {}
    for path, seconds in every:
        n, total = rows.get(group(path), (0, 0.0))
        rows[group(path)] = (n + 1, total + seconds)
    print("%-40s %5s %9s" % ("runs of signoff run", "runs", "minutes"))
    for key in sorted(rows, key=lambda k: -rows[k][1]):
        print("%-40s %5d %9.1f" % (key, rows[key][0], rows[key][1] / 60))
    print("runs of a minute or more:")
    for path, seconds in sorted(every, key=lambda r: -r[1]):
        if seconds >= 60:
            print("  %-66s %7.1f" % (path, seconds / 60))
    longest = max(every, key=lambda r: r[1])
    print("sum of run times: %.1f min over %d runs" % (sum(s for _, s in every) / 60, len(every)))
    print("longest run: %.1f min (%s)" % (longest[1] / 60, longest[0]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TimeError, OSError) as e:
        print("ci_time: %s" % e, file=sys.stderr)
        sys.exit(1)
