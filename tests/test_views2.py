"""qushape views: symbol pins checked against the schematic, LEF abstract by
Magic, and a short datasheet from real runs with a missing layout reported."""
import re

import pytest

from qushape import QushapeError, project_root
from qushape.views.lef import lef
from qushape.views.sym import compare_pins, schematic_pins
from qushape.views.write import write_views


def test_symbol_pins_equal_schematic_and_a_missing_pin_is_caught(tmp_path):
    xs = project_root() / "xschem"
    pins = compare_pins(xs / "shaper.sch", xs / "shaper.sym")
    assert {"VDD", "VSS", "TRIG", "SEL0", "SEL1", "EN", "LOP", "LON", "OUTP", "OUTN"} <= set(pins)
    bad = tmp_path / "shaper.sym"
    bad.write_text(re.sub(r"^B 5 .*name=OUTN.*$", "", (xs / "shaper.sym").read_text(), flags=re.M))
    with pytest.raises(QushapeError, match="OUTN"):
        compare_pins(xs / "shaper.sch", bad)


def test_lef_of_sample_block_has_pins_and_obstruction(tmp_path):
    from qushape.layout import sample
    r = sample.build(outdir=tmp_path / "sample")
    pins = schematic_pins(project_root() / "tests/cases/layout_sample/sample.sch")
    text = lef(r["gds"], r["cell"], pins, tmp_path / "lef")
    for name in pins:
        assert re.search(rf"^\s*PIN {name}\b", text, re.M)
    assert "OBS" in text and "USE POWER" in text and "DIRECTION INPUT" in text
    with pytest.raises(QushapeError, match="BOGUS"):
        lef(r["gds"], r["cell"], {**pins, "BOGUS": "in"}, tmp_path / "lef2")


def test_views_short_writes_what_it_can_and_names_the_missing_lef(tmp_path):
    doc = tmp_path / "docs" / "datasheet.md"
    res = write_views(out=tmp_path / "views", doc=doc, short=True, jobs=2, gds=tmp_path / "no.gds")
    assert set(res["skipped"]) == {"lef"} and "run qushape layout first" in res["skipped"]["lef"]
    assert (tmp_path / "views" / "shaper.sym").read_text() == (project_root() / "xschem/shaper.sym").read_text()
    assert "tau = " in (tmp_path / "views" / "shaper.va").read_text()
    assert not (tmp_path / "views" / "shaper.lef").exists()
    text = doc.read_text()
    assert "SHORT FORM" in text and "| agreement |" in text
    for png in ("envelopes", "pulse_spectrum", "tap_delay", "weight_error"):
        p = tmp_path / "docs" / "img" / f"{png}.png"
        if png == "tap_delay" and "tapdelay" in res["datasheet"]["notes"]:
            # a failing bench is named in the sheet, not drawn
            assert f"- tapdelay: {res['datasheet']['notes']['tapdelay']}" in text and not p.exists()
            continue
        assert p.read_bytes()[:4] == b"\x89PNG" and f"img/{png}.png" in text
    # the DAC Monte Carlo names the reference its cells ran on (ptat_ref, not an ideal source)
    assert re.search(r"IREF_DAC from the ptat_ref block: \d+\.\d\d uA mean", text)
    # the tt run behind the plots is compared with the model in the sheet
    row = res["datasheet"]["agree"][1]
    assert row["transistor"]["sigma_ps"] > 0 and f"{row['transistor']['sigma_ps']:.1f}/" in text


def test_spec_table_reads_reports_and_says_not_run(monkeypatch):
    from qushape.views import datasheet
    rep = {"out_peak": {"worst": 87.5, "corner": "ss/hh -40C 1.62V", "margin_pct": -12.5, "pass": False,
                        "unit": "mV", "user": ">= 100 mV", "limit": ">= 100 mV", "hand": 257, "n_points": 3}}
    monkeypatch.setattr(datasheet, "_report", lambda name: rep if name == "schematic" else None)
    lines = {ln.split("|")[1].strip(): ln for ln in datasheet.spec_table().splitlines()[2:]}
    assert "87.5 mV (ss/hh -40C 1.62V) FAIL" in lines["out_peak"] and "-12.5 % (schematic)" in lines["out_peak"]
    assert lines["out_peak"].count("not run") == 1          # extracted column
    assert "not measured" in lines["tap_delay"] and "(hand)" in lines["tap_delay"]
    assert all(ln.count("|") - ln.count("\\|") == 8 for ln in lines.values())
