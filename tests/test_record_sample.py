import os

from tools import ngshared, records


def inputs(header, netlist):
    for path in (header, netlist):
        with open(path, "w") as f:
            f.write("* test\n")


def test_sample_keeps_its_figures_name_and_time(tmp_path):
    r = records.sample("a", str(tmp_path / "a"), inputs, lambda wd, log: dict(errors=3))
    assert r["errors"] == 3 and r["name"] == "a" and r["minutes"] >= 0
    assert os.environ["SIGNOFF_DIR"] == str(tmp_path / "a")
    assert "errors" in (tmp_path / "a" / "run.log").read_text()


def test_expected_failure_is_recorded(tmp_path):
    def body(wd, log):
        raise ngshared.SimError("no convergence")
    r = records.sample("b", str(tmp_path / "b"), inputs, body, (ngshared.SimError,))
    assert r["failed"] == "no convergence" and r["name"] == "b"


def test_failure_of_the_inputs_is_recorded(tmp_path):
    def broken(header, netlist):
        raise records.RecordError("section tt_mm not found")
    r = records.sample("c", str(tmp_path / "c"), broken, lambda wd, log: dict(errors=0))
    assert "errors" not in r and "tt_mm" in r["failed"]


def test_unexpected_error_names_its_type(tmp_path):
    r = records.sample("d", str(tmp_path / "d"), inputs, lambda wd, log: 1 / 0)
    assert r["failed"].startswith("ZeroDivisionError")
