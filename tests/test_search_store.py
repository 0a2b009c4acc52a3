"""Trim-search store key: the same for runs of one process, different for another process."""
import os

import pytest

from tools import macro

HEADER = """* tt temp=%(temp)s vdd=%(vdd)s
.param corner_factor=1
.include %(models)s
.option seed=1 klu
.temp %(temp)s
.param vdd=%(vdd)s
.param rate_ppm=%(ppm)s
"""


def run_folder(tmp_path, name, temp, vdd, ppm, models, bench="trim"):
    d = tmp_path / name
    d.mkdir()
    (d / "header.spice").write_text(HEADER % dict(temp=temp, vdd=vdd, ppm=ppm, models=models))
    (d / "cells.spice").write_text("* The cells of bench %s\n.subckt lf a b\n.ends\n" % bench)
    return d


def key_of(monkeypatch, d):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    monkeypatch.setenv("SIGNOFF_HEADER", str(d / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(d / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_RATE_PPM", "0")
    deck = str(d / "trim_search.sp")
    macro.vco_alone_deck(deck, vdd=1.8, temp=27,
                         header=macro.process_header(str(d / "process.spice")))
    return macro.search_key(deck), open(str(d / "process.spice")).read()


@pytest.fixture
def models(tmp_path):
    tt = tmp_path / "tt.spice"
    ss = tmp_path / "ss.spice"
    tt.write_text("* tt models\n")
    ss.write_text("* ss models\n")
    return str(tt), str(ss)


def test_same_process_other_supply_temperature_rate(tmp_path, monkeypatch, models):
    a = run_folder(tmp_path, "a", -40, 1.62, 3000, models[0])
    b = run_folder(tmp_path, "b", 85, 1.98, -3000, models[0], bench="wake")
    ka, ha = key_of(monkeypatch, a)
    kb, hb = key_of(monkeypatch, b)
    assert ka == kb
    # what the search sets itself is gone from its header; the models and options stay
    assert ".temp" not in ha and "vdd=" not in ha and "rate_ppm" not in ha
    assert ".option seed=1 klu" in ha and "corner_factor" in ha


def test_other_process_or_cells_differ(tmp_path, monkeypatch, models):
    a = run_folder(tmp_path, "a", 27, 1.8, 0, models[0])
    b = run_folder(tmp_path, "b", 27, 1.8, 0, models[1])
    ka, _ = key_of(monkeypatch, a)
    kb, _ = key_of(monkeypatch, b)
    assert ka != kb
    c = run_folder(tmp_path, "c", 27, 1.8, 0, models[0])
    (c / "cells.spice").write_text("* cells\n.subckt lf a b c\n.ends\n")
    kc, _ = key_of(monkeypatch, c)
    assert kc != ka


def test_missing_include_fails(tmp_path, monkeypatch, models):
    a = run_folder(tmp_path, "a", 27, 1.8, 0, models[0])
    ka, _ = key_of(monkeypatch, a)
    os.remove(str(a / "cells.spice"))
    with pytest.raises(OSError):
        macro.search_key(str(a / "trim_search.sp"))


def test_ic_lines_leave_out_source_nodes():
    deck = ["* t", "vdd vdd 0 {vdd}", "ven en_src 0 dc 0", "xbuf_en en_src 0 0 vb vb en buf", "r1 a b 1k"]
    state = {"en": 0.0, "en_src": 0.0, "vdd": 1.8, "xdut.a_1_2#": 0.25}
    assert macro.ic_lines(state, deck) == [".ic v(en)=0", ".ic v(xdut.a_1_2#)=0.25"]


class _FakeSim:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def test_handed_on_passes_and_fails():
    state = {"a": 0.80, "b": 1.20}
    macro.handed_on(_FakeSim({"a": [0.8004, 0.9], "b": [1.2, 0.0]}), state, ["a", "b"])
    # a start 2 mV off, either way, and a missing vector fail
    for bad in (0.802, 0.798):
        with pytest.raises(macro.ngshared.SimError):
            macro.handed_on(_FakeSim({"a": [bad], "b": [1.2]}), state, ["a", "b"])
    with pytest.raises(KeyError):
        macro.handed_on(_FakeSim({"a": [0.8]}), state, ["a", "b"])
