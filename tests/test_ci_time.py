"""Run times read from signoff's output folders."""
import os

import pytest

from tools import ci_time


TIMES = {}


def fake_times(path):
    return TIMES[path]


def run_folder(root, rel, start, seconds, cmd="cd . && python3 benches/x.py"):
    path = os.path.join(root, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".log.cmd", "w") as f:
        f.write(cmd)
    with open(path + ".log", "w") as f:
        f.write("done\n")
    TIMES[path + ".log"] = (start, start + seconds)


@pytest.fixture
def config(tmp_path):
    folder = tmp_path / "vitaclock"
    folder.mkdir()
    (folder / "report.json").write_text("{}")
    return str(folder)


def test_known_sum_and_longest(config, capsys):
    run_folder(config, "spec/acquire/tt_rate_ppm_3000/command", 1000, 600)
    run_folder(config, "spec/acquire/tt_rate_ppm_-3000/command", 1000, 540)
    run_folder(config, "spec/stability/tt/run", 5000, 30)
    run_folder(config, "drc/magic_drc", 100, 12)
    ci_time.main([config], fake_times)
    out = capsys.readouterr().out
    assert "sum of run times: 19.7 min over 4 runs" in out
    assert "longest run: 10.0 min (vitaclock/spec/acquire/tt_rate_ppm_3000/command)" in out
    assert "vitaclock acquire" in out and "19.0" in out
    listed = out.split("runs of a minute or more:")[1].splitlines()[1:3]
    assert "tt_rate_ppm_3000" in listed[0] and "10.0" in listed[0]
    assert "tt_rate_ppm_-3000" in listed[1] and "9.0" in listed[1]
    assert "stability" not in out.split("runs of a minute or more:")[1].split("sum of run")[0]


def test_longest_in_either_order(config, capsys):
    run_folder(config, "spec/wake/tt/command", 0, 300)
    run_folder(config, "spec/wake/ff_hot/command", 0, 900)
    run_folder(config, "spec/wake/ss_hot/command", 0, 600)
    ci_time.main([config], fake_times)
    assert "longest run: 15.0 min (vitaclock/spec/wake/ff_hot/command)" in capsys.readouterr().out


def test_nested_fault_run_counted_once(config, capsys):
    run_folder(config, "faults/ota/run", 0, 400, cmd="cd /x && signoff run signoff/v.toml --only =spec")
    run_folder(config, "faults/ota/run/spec/stability/tt/run", 10, 20)
    run_folder(config, "faults/ota/build", 0, 10)
    ci_time.main([config], fake_times)
    out = capsys.readouterr().out
    assert "sum of run times: 0.5 min over 2 runs" in out
    assert "vitaclock fault ota" in out


def test_missing_log_fails(config):
    path = os.path.join(config, "spec", "trim", "tt")
    os.makedirs(path)
    open(os.path.join(path, "command.log.cmd"), "w").write("python3 benches/trim.py")
    with pytest.raises(ci_time.TimeError):
        ci_time.main([config], fake_times)


def test_no_report_or_no_runs_fails(tmp_path, config):
    with pytest.raises(ci_time.TimeError):
        ci_time.main([str(tmp_path / "absent")], fake_times)
    with pytest.raises(ci_time.TimeError):
        ci_time.main([config], fake_times)
    with pytest.raises(ci_time.TimeError):
        ci_time.main([], fake_times)


def test_log_older_than_command_fails(config):
    run_folder(config, "spec/sleep/tt/run", 1000, -5)
    with pytest.raises(ci_time.TimeError):
        ci_time.main([config], fake_times)


def test_queued_run_counts_from_its_start(config, capsys):
    # the command file is written when the run is queued; the log when it starts
    run_folder(config, "spec/acquire/tt/command", 1000, 900)
    os.utime(os.path.join(config, "spec/acquire/tt/command.log.cmd"), (100, 100))
    ci_time.main([config], fake_times)
    assert "sum of run times: 15.0 min over 1 runs" in capsys.readouterr().out


def test_stat_times_of_a_real_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("start\n")
    born, written = ci_time.log_times(str(path))
    os.utime(path, (born + 120, born + 120))
    assert ci_time.log_times(str(path)) == (born, born + 120)


def test_stat_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ci_time.TimeError):
        ci_time.log_times(str(tmp_path / "absent.log"))
