import pytest

from tools import crossed


def test_last_value_of_each_figure():
    log = "pm_deg = 70.5\nugf_mhz = 12\nvctrl = 1.1 V: x\npm_deg = 61.25\n"
    assert crossed.figures(log, ["pm_deg", "ugf_mhz"]) == {"pm_deg": 61.25, "ugf_mhz": 12.0}


def test_negative_and_exponent():
    assert crossed.figures("drift_pct = -4.5e+00\n", ["drift_pct"]) == {"drift_pct": -4.5}


def test_missing_figure_fails():
    with pytest.raises(crossed.LogError):
        crossed.figures("pm_deg = 70\n", ["pm_deg", "ugf_mhz"])


def test_garbled_value_fails():
    with pytest.raises(crossed.LogError):
        crossed.figures("idd_ua = nan?\n", ["idd_ua"])


def test_missing_log_is_listed(tmp_path):
    rows, failed = crossed.table(str(tmp_path), ["tt"], ["sleep"])
    assert failed and "failed" in rows[-1]


def test_log_found_by_corner_and_rate(tmp_path):
    for corner in ("ss_cold_rate_ppm_3000", "ss_cold_rc_low_rate_ppm_3000"):
        d = tmp_path / "acquire" / "spec" / "acquire" / corner
        d.mkdir(parents=True)
        errors = "5" if corner.startswith("ss_cold_rc") else "0"
        (d / "command.log").write_text("code = 40\nerrors = %s\nlock_ui = 30\nresidual_pct = 0.1\n" % errors)
    rows, failed = crossed.table(str(tmp_path), ["ss_cold", "ss_cold_rc_low"], ["acquire"])
    assert not failed
    assert "| acquire | errors | 0 | 5 |" in rows
