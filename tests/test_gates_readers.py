"""The sign-off and flow report readers fail when they cannot judge (issue 23): the kit DRC
reader, the kit LVS verdict, Magic's extraction, the decoder's OpenROAD reports.

Each reader is run on real tool outputs (tests/fixtures/gates, README there) and on garbled
copies of them: a missing file, a truncated file, a section renamed, a word where a number
stands, a line removed.  A reader that cannot judge raises one line naming the file.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from dutile.decoder import flow
from dutile.signoff import drc, lvs, magic

FIX = Path(__file__).resolve().parent / "fixtures" / "gates"
TOP = "dutile_sw_i667_w1_c4"


def _copy(name: str, dst: Path) -> Path:
    """Copy fixture folder `name` into `dst`, dropping the .txt suffix of *.log.txt / *.lyrdb.txt."""
    dst.mkdir(parents=True, exist_ok=True)
    for f in (FIX / name).iterdir():
        target = f.name[:-4] if re.search(r"\.(log|lyrdb)\.txt$", f.name) else f.name
        shutil.copy(f, dst / target)
    return dst


def _one_line(e: pytest.ExceptionInfo, *words: str) -> str:
    s = str(e.value)
    assert s.strip() and "\n" not in s, s
    for w in words:
        assert w in s, (w, s)
    return s


# ---------------------------------------------------------------- DRC: result database
def _lyrdb(d: Path) -> Path:
    return next(d.glob("*.lyrdb"))


def test_drc_report_clean_and_violations(tmp_path):
    clean = _copy("drc/m1_clean", tmp_path / "c")
    viol = _copy("drc/m1_viol", tmp_path / "v")
    assert drc.count_lyrdb(_lyrdb(clean), TOP) == {}
    assert drc.count_lyrdb(_lyrdb(viol), TOP) == {"M1.a": 2}
    assert drc.count_lyrdb(_lyrdb(_copy("drc/mp2_clean", tmp_path / "m")), TOP) == {}


@pytest.mark.parametrize("src", ["drc/m1_clean", "drc/m1_viol"])
@pytest.mark.parametrize("garble,words", [
    ("missing", ["no such file"]),
    ("truncated", ["not a readable XML report"]),
    ("no_items", ["no <items> section"]),
    ("no_categories", ["no <categories> section"]),
    ("not_xml", ["not a readable XML report"]),
    ("other_root", ["no <report-database> root"]),
])
def test_drc_report_garbled_raises(tmp_path, src, garble, words):
    d = _copy(src, tmp_path / "r")
    p = _lyrdb(d)
    text = p.read_text()
    if garble == "missing":
        p.unlink()
    elif garble == "truncated":
        p.write_text(text[: len(text) // 2])
    elif garble == "no_items":
        p.write_text(re.sub(r"<items>.*</items>", "", text, flags=re.S))
    elif garble == "no_categories":
        p.write_text(text.replace("<categories>", "<kategorien>", 1).replace(
            "</categories>\n <cells>", "</kategorien>\n <cells>"))
    elif garble == "not_xml":
        p.write_text("DRC clean\n")
    elif garble == "other_root":
        p.write_text(text.replace("report-database", "report-data"))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.count_lyrdb(p, TOP)
    _one_line(e, str(p), *words)


def test_drc_report_clean_items_renamed_raises(tmp_path):
    """The kit's clean report has an empty <items> element: renamed, it is not read as clean."""
    p = _lyrdb(_copy("drc/m1_clean", tmp_path / "r"))
    text = p.read_text()
    assert re.search(r"<items>\s*</items>", text)
    p.write_text(text.replace("<items>", "<itemz>").replace("</items>", "</itemz>"))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.count_lyrdb(p, TOP)
    _one_line(e, str(p), "no <items> section")


def test_drc_report_item_category_garbled_raises(tmp_path):
    p = _lyrdb(_copy("drc/m1_viol", tmp_path / "r"))
    text = p.read_text()
    p.write_text(text.replace("<category>'M1.a'</category>", "<category>'M1.zz'</category>", 1))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.count_lyrdb(p, TOP)
    _one_line(e, str(p), "M1.zz")
    p.write_text(text.replace("<category>'M1.a'</category>", "<category></category>", 1))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.count_lyrdb(p, TOP)
    _one_line(e, str(p), "names no category")


def test_drc_report_of_another_cell_raises(tmp_path):
    p = _lyrdb(_copy("drc/m1_clean", tmp_path / "r"))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.count_lyrdb(p, "nokit_cell")
    _one_line(e, str(p), "top cell")


# ---------------------------------------------------------------- DRC: the run
M1 = drc.table_runs(1, ["metal1"])
MP2 = drc.table_runs(2, ["metal1", "via1"])


def test_drc_run_names_follow_the_kit_runner():
    assert drc.table_runs(1) == ["main", "sg13g2_maximal"]
    assert drc.table_runs(1, antenna=True, density=True) == ["main", "antenna", "density", "sg13g2_maximal"]
    assert drc.table_runs(1, ["metal1"]) == ["metal1"]
    assert drc.table_runs(1, ["metal1", "via1"]) == ["metal1_via1"]
    assert drc.table_runs(2, ["metal1", "via1"]) == ["metal1", "via1"]
    assert drc.table_runs(2, antenna_only=True) == ["antenna"]
    assert drc.table_runs(2, density_only=True) == ["density"]
    full = drc.table_runs(2)
    assert {"metal1", "via1", "activ", "offgrid", "angle", "forbidden", "pin"} <= set(full)
    assert full[-1] == "sg13g2_maximal" and len(full) == len(set(full))


def test_drc_run_real_outputs_read(tmp_path):
    assert drc.read_run(_copy("drc/m1_clean", tmp_path / "c"), "cell", TOP, 0, M1) == {}
    assert drc.read_run(_copy("drc/m1_viol", tmp_path / "v"), "cell_bad", TOP, 1, M1) == {"M1.a": 2}
    assert drc.read_run(_copy("drc/mp2_clean", tmp_path / "m"), "cell", TOP, 0, MP2) == {}


def test_drc_run_crashed_table_raises(tmp_path):
    """mp=2: the kit runner logs the crashed via1 table, merges metal1 and logs 'Passed'."""
    d = _copy("drc/mp2_crash", tmp_path / "r")
    log = next(d.glob("drc_run_*.log"))
    assert drc.PASSED in log.read_text()
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 0, MP2)
    _one_line(e, "via1 crashed", str(log))


def test_drc_run_table_not_finished_raises(tmp_path):
    d = _copy("drc/mp2_clean", tmp_path / "r")
    log = d / f"cell_{TOP}_via1.log"
    lines = log.read_text().splitlines(keepends=True)
    assert "completed in" in lines[-1]
    log.write_text("".join(lines[:-1]))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 0, MP2)
    _one_line(e, "via1 did not finish", str(log))


def test_drc_run_table_log_missing_raises(tmp_path):
    d = _copy("drc/mp2_clean", tmp_path / "r")
    (d / f"cell_{TOP}_via1.log").unlink()
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 0, MP2)
    _one_line(e, "via1 left no log")


@pytest.mark.parametrize("src,stem,rc", [("drc/m1_clean", "cell", 1), ("drc/m1_clean", "cell", 2),
                                         ("drc/m1_viol", "cell_bad", 0), ("drc/m1_viol", "cell_bad", 2)])
def test_drc_run_exit_status_against_verdict_raises(tmp_path, src, stem, rc):
    d = _copy(src, tmp_path / "r")
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, stem, TOP, rc, M1)
    _one_line(e, f"runner exit {rc}")


def test_drc_run_killed_runner_names_its_console(tmp_path):
    """A runner whose KLayout died (no verdict in its log, exit 1): the one-line error carries
    the last line of the runner's console (run_drc.out), where the cause shows."""
    d = _copy("drc/m1_clean", tmp_path / "r")
    log = next(d.glob("drc_run_*.log"))
    log.write_text("".join(l for l in log.read_text().splitlines(keepends=True) if drc.PASSED not in l))
    (d / "run_drc.out").write_text("Traceback (most recent call last):\n  ...\nsubprocess.CalledProcessError: "
                                   "Command 'klayout -b -r x.drc' died with <Signals.SIGKILL: 9>.\n\n")
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 1, M1)
    _one_line(e, "no verdict", "runner exit 1", "its console ends: subprocess.CalledProcessError", "SIGKILL")


@pytest.mark.parametrize("garble,words", [
    ("no_verdict", ["no verdict"]),
    ("both_verdicts", ["both verdicts"]),
    ("no_log", ["no runner log"]),
    ("two_logs", ["2 runner logs"]),
    ("merge_skipped", ["skipped the unreadable report /tmp/x_via1.lyrdb"]),
])
def test_drc_run_runner_log_garbled_raises(tmp_path, garble, words):
    d = _copy("drc/m1_clean", tmp_path / "r")
    log = next(d.glob("drc_run_*.log"))
    text = log.read_text()
    if garble == "no_verdict":
        log.write_text("".join(l for l in text.splitlines(keepends=True) if drc.PASSED not in l))
    elif garble == "both_verdicts":
        log.write_text(text + f"17-Dec-2026 15:54:05 | ERROR   | {drc.FAILED} in the layout.\n")
    elif garble == "no_log":
        log.unlink()
    elif garble == "two_logs":
        shutil.copy(log, d / "drc_run_2000_01_01_00_00_00.log")
    elif garble == "merge_skipped":      # the line the kit runner logs when a report does not parse
        lines = text.splitlines(keepends=True)
        log.write_text("".join(lines[:2]) + "17-Dec-2026 15:54:04 | ERROR   | Error parsing "
                       "'/tmp/x_via1.lyrdb': no element found: line 1, column 0. Skipping.\n"
                       + "".join(lines[2:]))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 0, M1)
    _one_line(e, *words)


def test_drc_run_verdict_against_reports_raises(tmp_path):
    """A 'Passed' runner log over a report with violations (and the reverse) is not judged."""
    c = _copy("drc/m1_clean", tmp_path / "c")
    v = _copy("drc/m1_viol", tmp_path / "v")
    shutil.copy(_lyrdb(v), _lyrdb(c))
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(c, "cell", TOP, 0, M1)
    _one_line(e, "no violation", "hold 2")
    for p in v.glob("*.lyrdb"):
        p.unlink()
    shutil.copy(_lyrdb(_copy("drc/m1_clean", tmp_path / "c2")), v / "x.lyrdb")
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(v, "cell_bad", TOP, 1, M1)
    _one_line(e, "says violations", "hold 0")


def test_drc_run_no_report_raises(tmp_path):
    d = _copy("drc/m1_clean", tmp_path / "r")
    _lyrdb(d).unlink()
    with pytest.raises(drc.DrcUnjudged) as e:
        drc.read_run(d, "cell", TOP, 0, M1)
    _one_line(e, "no result database", str(d))


# ---------------------------------------------------------------- LVS verdict
def test_lvs_real_verdicts(tmp_path):
    assert lvs.verdict(_copy("lvs/match", tmp_path / "m") / "cell.log", 0) is True
    assert lvs.verdict(_copy("lvs/mismatch", tmp_path / "x") / "cell.log", 0) is False
    assert lvs.deck_log(tmp_path, Path("/x/cell.gds")) == tmp_path / "cell.log"
    assert lvs.deck_log(tmp_path, Path("/x/cell.v2.gds.gz")) == tmp_path / "cell.log"


@pytest.mark.parametrize("src", ["lvs/match", "lvs/mismatch"])
@pytest.mark.parametrize("garble,words", [
    ("missing", ["no deck log"]),
    ("empty", ["is empty"]),
    ("no_verdict", ["no verdict line"]),
    ("truncated", ["no verdict line"]),
    ("both", ["both verdict lines"]),
    ("exit", ["runner exit 1"]),
])
def test_lvs_undecided_raises(tmp_path, src, garble, words):
    log = _copy(src, tmp_path / "r") / "cell.log"
    text = log.read_text()
    rc = 0
    if garble == "missing":
        log.unlink()
    elif garble == "empty":
        log.write_text("")
    elif garble == "no_verdict":
        log.write_text("".join(l for l in text.splitlines(keepends=True)
                               if lvs.MATCH not in l and lvs.MISMATCH not in l))
    elif garble == "truncated":
        log.write_text(text[: text.find("Netlists")])
    elif garble == "both":
        log.write_text(text + "INFO : " + (lvs.MISMATCH if lvs.MATCH in text else lvs.MATCH) + "\n")
    elif garble == "exit":
        rc = 1
    with pytest.raises(lvs.LvsUndecided) as e:
        lvs.verdict(log, rc)
    _one_line(e, str(log), *words)


# ---------------------------------------------------------------- Magic
@pytest.mark.parametrize("content", [b"", b"this is not a GDS stream\n" * 20])
def test_magic_unreadable_gds_raises_and_stale_view_is_gone(tmp_path, content):
    run = tmp_path / "pex"
    run.mkdir()
    stale = run / "nokit_top_pex.spice"
    stale.write_text("* an extracted netlist of an earlier run\n.subckt nokit_top a b\nC1 a b 1f\n.ends\n")
    (run / "nokit_top.ext").write_text("tech ihp-sg13g2\n")
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    with pytest.raises(magic.MagicFailed) as e:
        magic.extract_pex(gds, "nokit_top", run)
    _one_line(e, "extraction of nokit_top", str(run / "magic.log"))
    assert not stale.exists() and not (run / "nokit_top.ext").exists()


def test_magic_missing_cell_raises(tmp_path):
    """A readable GDS without the asked-for cell: Magic makes an empty cell and says so."""
    import klayout.db as db
    ly = db.Layout()
    c = ly.create_cell("other")
    c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "other.gds"
    ly.write(str(gds))
    with pytest.raises(magic.MagicFailed) as e:
        magic.extract_pex(gds, "nokit_top", tmp_path / "pex")
    _one_line(e, "nokit_top")
    lef = tmp_path / "nokit_top.lef"
    lef.write_text("VERSION 5.7 ;\n")
    with pytest.raises(magic.MagicFailed) as e:
        magic.write_lef(gds, "nokit_top", lef, tmp_path / "lef")
    _one_line(e, "LEF of nokit_top")
    assert not lef.exists()


@pytest.mark.parametrize("garble,words", [
    ("missing", ["no log"]),
    ("not_started", ["never started"]),
    ("error", ["Error while reading cell"]),
    ("uncorrected", ["uncorrected errors"]),
])
def test_magic_log_judged(tmp_path, garble, words):
    log = tmp_path / "magic.log"
    start = 'Loading "run.tcl" from command line.\n'
    body = {"missing": None, "not_started": "Magic 8.3\n",
            "error": start + 'Error while reading cell "(UNNAMED)" (byte position 0): Unexpected EOF.\n',
            "uncorrected": start + "3 uncorrected errors (see the feedback info)\n"}[garble]
    if body is not None:
        log.write_text(body)
    with pytest.raises(magic.MagicFailed) as e:
        magic.check_log(log, "extraction of x")
    _one_line(e, str(log), *words)
    log.write_text(start + "Extracting x into x.ext:\nexttospice finished.\n")
    assert "exttospice finished." in magic.check_log(log, "extraction of x")


# ---------------------------------------------------------------- decoder reports
def _decoder(tmp_path: Path) -> Path:
    return _copy("decoder", tmp_path / "dec")


def test_decoder_reports_real(tmp_path):
    r = flow.read_reports(_decoder(tmp_path))
    assert r["die_um"] == pytest.approx([69.02, 69.02]) and r["instances"] == 348
    assert r["route_drc"] == 0 and r["antenna_nets"] == 0
    assert (r["wns_setup_ns"], r["wns_hold_ns"]) == (1.32, 0.13)
    assert r["slack_ns"] == {"typ_setup_ns": 1.73, "typ_hold_ns": 0.19, "slow_setup_ns": 1.32,
                             "slow_hold_ns": 0.3, "fast_setup_ns": 2.0, "fast_hold_ns": 0.13}
    assert r["worst_slack_ns"] == 0.13


@pytest.mark.parametrize("name", sorted(flow.REPORTS) + ["route_drc.rpt", "openroad.log"])
def test_decoder_report_missing_raises(tmp_path, name):
    d = _decoder(tmp_path)
    (d / name).unlink()
    with pytest.raises(flow.ReportError) as e:
        flow.read_reports(d)
    _one_line(e, str(d / name), "no such file")


@pytest.mark.parametrize("name,old,new,words", [
    ("die.txt", "69.02 348", "69.02", ["4 fields"]),
    ("die.txt", "0.0 0.0 69.02", "0.0 0.0 wide", ["'wide' is not a number"]),
    ("die.txt", "69.02 348", "69.02 many", ["'many' is not a count"]),
    ("wns_setup.txt", "1.32", "none", ["'none' is not a number"]),
    ("wns_setup.txt", "worst slack max", "worst slack", ["worst slack max"]),
    ("wns_hold.txt", "", "", ["worst slack min"]),
    ("slack_slow_min.txt", "0.30", "n/a", ["'n/a' is not a number"]),
    ("slack_typ_max.txt", "1.73", "", ["unreadable line"]),
    ("slack_fast_min.txt", "", "", ["no slack line"]),
    ("slack_fast_min.txt", "0.13", "nan", ["is NaN"]),
    ("openroad.log", "Found 0 net violations", "Found no net violations", ["'no' is not a count"]),
    ("openroad.log", "Found 0 net violations", "Counted 0 nets", ["Found N net violations"]),
    ("openroad.log", "Complete detail routing", "Detail routing", ["Complete detail routing"]),
    ("openroad.log", "Number of violations", "Count of violations", ["Number of violations"]),
    ("openroad.log", "Number of violations = 0.", "Number of violations = 4.", ["0 violations", "last count 4"]),
    ("route_drc.rpt", "", "garbled\n", ["no 'violation type' line"]),
])
def test_decoder_report_garbled_raises(tmp_path, name, old, new, words):
    d = _decoder(tmp_path)
    p = d / name
    text = p.read_text()
    if old:
        assert old in text, (name, old)
        p.write_text(text.replace(old, new))
    else:
        p.write_text(new)          # emptied, or replaced by `new`
    with pytest.raises(flow.ReportError) as e:
        flow.read_reports(d)
    _one_line(e, str(p), *words)


def test_decoder_route_violations_counted(tmp_path):
    d = _decoder(tmp_path)
    (d / "route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
        "violation type: Metal2.b\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2\n")
    log = d / "openroad.log"
    text = log.read_text()
    i = text.rindex("Number of violations = 0.")
    log.write_text(text[:i] + "Number of violations = 2." + text[i + len("Number of violations = 0."):])
    assert flow.read_reports(d)["route_drc"] == 2


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_decoder_worst_slack_of_a_file_in_both_orders(tmp_path, order):
    """slack_fast_min.txt holds two unequal groups (asynchronous 0.41, clk 0.13): the worst is
    the least, whichever line comes first."""
    d = _decoder(tmp_path)
    p = d / "slack_fast_min.txt"
    lines = p.read_text().splitlines()
    row = re.compile(r"^\w+\s+-?[\d.]+\s*$")
    head = [l for l in lines if not row.match(l)]
    rows = [l for l in lines if row.match(l)]
    assert len(rows) == 2 and sorted(float(r.split()[1]) for r in rows) == [0.13, 0.41]
    p.write_text("\n".join(head + (rows if order == "as_written" else rows[::-1])) + "\n")
    assert flow.read_slack(p) == 0.13
    assert flow.read_reports(d)["slack_ns"]["fast_hold_ns"] == 0.13


@pytest.mark.parametrize("name,key", [("slack_typ_max.txt", "typ_setup_ns"),      # read first
                                      ("slack_fast_min.txt", "fast_hold_ns")])    # read last
def test_decoder_worst_slack_over_corners_in_both_orders(tmp_path, name, key):
    """The worst slack over corners and kinds is the least of the six, whether the least is the
    first or the last one read; the greatest (2.0 ns, fast setup) is not taken."""
    d = _decoder(tmp_path)
    q = d / name
    q.write_text(re.sub(r"^(\w+\s+)-?[\d.]+", r"\g<1>-0.05", q.read_text(), count=1, flags=re.M))
    r = flow.read_reports(d)
    assert r["slack_ns"][key] == -0.05 and r["worst_slack_ns"] == -0.05
    assert max(r["slack_ns"].values()) == 2.0 and list(r["slack_ns"])[0] == "typ_setup_ns" \
        and list(r["slack_ns"])[-1] == "fast_hold_ns"
