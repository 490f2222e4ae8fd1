"""The structure commands refuse bad input in one line (exit code 2) and write nothing; the sheet
is made from the macro's records only (never starts the macro build) and names the file and
field of a damaged record; structure views and the sheet are written whole or not at all."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from evtrit import geom
from evtrit.structures import core, designs, macro
from evtrit.structures.sheet import SS, TT

SHEET = ("sheet.md", "sheet.csv", "array_golden.csv")


def _run(args, cwd, macro_dir=None):
    env = dict(os.environ)
    if macro_dir is not None:
        env["EVTRIT_MACRO"] = str(macro_dir)
    return subprocess.run([sys.executable, "-m", "evtrit.cli"] + args, cwd=cwd, env=env,
                          capture_output=True, text=True)


def _refused(p) -> str:
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("evtrit: error: "), p.stderr
    assert "Traceback" not in p.stderr + p.stdout
    return lines[0]


def _tree(d: Path) -> dict:
    """Every file under d with its bytes (and every directory), to compare before and after."""
    return {str(f.relative_to(d)): (f.read_bytes() if f.is_file() else None) for f in sorted(d.rglob("*"))}


# -- a small macro record, in the shape `evtrit macro` writes ------------------------------------
def _corner(name: str, **values) -> dict:
    return {"corner": name, **values}


def _records() -> dict:
    ro_c = {c: _corner(c, f_MHz=f, f_out_MHz=f / 4, vend=None, vmin=0.0, vmax=v, rail_to_rail=True,
                       idd_uA=40.0, imid_uA=1.0,
                       divided=[{"k": k, "node": f"c{k}", "f_MHz": f / 2 ** k, "f_expected_MHz": f / 2 ** k}
                                for k in (1, 2)],
                       out={"k": 2, "node": "OUT", "f_MHz": f / 4, "f_expected_MHz": f / 4, "vmin": 0.0, "vmax": v})
            for c, f, v in ((TT, 100.0, 1.8), (SS, 60.0, 1.6))}
    vectors = [{"row": r, "col": k, "INA": "1", "INB": "0", "in": "1", "line": "INA", "expect": "0",
                "got": "0", "volts": 0.01, "ok": True} for r in range(2) for k in range(2)]
    arr_c = {c: _corner(c, ok=True, vectors=vectors,
                        select={"delay_ns": 5.0, "steps": [{"step": "row", "from": 0, "to": 1,
                                                            "delay_ns": 5.0, "settle_ns": 9.0}]})
             for c in (TT, SS)}
    rd_c = {c: _corner(c, t_rise_ns=1.0, t_fall_ns=1.1, t_pd_ns=0.5, f_max_MHz=22.0) for c in (TT, SS)}
    return {"macro": {"size_um": [100.0, 200.0]}, "pending": [], "structures": [
        {"name": "ro_inv_x1_5", "kind": "ro", "ok": True, "ports": {"EN": "input", "OUT": "output"},
         "meta": {"held": "n0 = 0", "dividers": 2, "tap": "n5", "stages": 5, "cell": "inv_x1"},
         "sim": {"corners": ro_c}},
        {"name": "array_inv_x1_2x2", "kind": "array", "ok": True, "ports": {"OUT": "output"},
         "meta": {"rows": 2, "cols": 2, "cell": "inv_x1", "row_bits": 1, "col_bits": 1, "ternary": False},
         "sim": {"corners": arr_c}},
        {"name": "readout_pad_driver", "kind": "readout", "ok": True, "meta": {},
         "ports": {"IN": "input", "OUT": "output"}, "sim": {"corners": rd_c}}]}


@pytest.fixture
def macro_dir(tmp_path):
    d = tmp_path / "macro"
    d.mkdir()
    (d / "macro.json").write_text(json.dumps(_records(), indent=1))
    return d


# -- output directory under a regular file --------------------------------------------------------
@pytest.mark.parametrize("cmd", [["ro", "--cell", "inv_x1", "--stages", "5"],
                                 ["chain", "--cell", "inv_x1", "--taps", "2"],
                                 ["array", "--rows", "2", "--cols", "2"],
                                 ["macro"],
                                 ["sheet"]])
def test_output_under_a_file_is_refused_in_one_line(cmd, tmp_path, macro_dir):
    (tmp_path / "afile").write_text("not a directory\n")
    before = _tree(tmp_path)
    line = _refused(_run(cmd + ["--out", str(tmp_path / "afile" / "out")], tmp_path, macro_dir))
    assert "afile" in line and "not writable" in line
    assert _tree(tmp_path) == before


# -- the sheet ---------------------------------------------------------------------------------------
def test_sheet_from_records_writes_all_files_and_no_temporary(tmp_path, macro_dir):
    p = _run(["sheet", "--out", str(tmp_path / "rep")], tmp_path, macro_dir)
    assert p.returncode == 0, p.stderr
    assert sorted(f.name for f in (tmp_path / "rep").iterdir()) == sorted(SHEET)
    assert "| ring frequency | 100 | 60 | MHz |" in (tmp_path / "rep" / "sheet.md").read_text()


def test_sheet_gives_each_divided_output_its_own_measurement(tmp_path):
    """A divided output that did not toggle in the run is shown as not measured, never as the ring
    frequency / 2^k."""
    from evtrit.structures import sheet
    recs = _records()
    recs["structures"][0]["sim"]["corners"][SS]["divided"][1]["f_MHz"] = None
    recs["structures"][0]["sim"]["corners"][SS]["out"]["f_MHz"] = None
    recs["structures"][0]["sim"]["corners"][SS]["f_out_MHz"] = None
    rows = {r["quantity"]: r for r in sheet.rows(recs)}
    assert (rows["divided output /4 (c2, internal)"]["tt"], rows["divided output /4 (c2, internal)"]["ss"]) == ("25", "")
    assert (rows["OUT frequency (ring / 4)"]["tt"], rows["OUT frequency (ring / 4)"]["ss"]) == ("25", "")


@pytest.mark.parametrize("where", ["missing", "empty"])
def test_sheet_without_records_says_so_and_builds_nothing(where, tmp_path):
    d = tmp_path / "macro"
    if where == "empty":
        d.mkdir()
    before = _tree(tmp_path)
    line = _refused(_run(["sheet", "--out", str(tmp_path / "rep")], tmp_path, d))
    assert "no macro records" in line and "evtrit macro" in line and "make macro" in line
    assert _tree(tmp_path) == before


def _damage(rec: dict, how: str) -> str | dict:
    if how == "not JSON":
        return json.dumps(rec, indent=1)[:200]
    if how == "no structures":
        del rec["structures"]
    elif how == "no sim":
        del rec["structures"][0]["sim"]
    elif how == "no ss corner":
        del rec["structures"][0]["sim"]["corners"][SS]
    elif how == "vector without volts":
        del rec["structures"][1]["sim"]["corners"][TT]["vectors"][2]["volts"]
    elif how == "a list":
        rec = rec["structures"]
    return json.dumps(rec, indent=1)


@pytest.mark.parametrize("how, says", [
    ("not JSON", "not JSON (line "),
    ("no structures", "no field 'structures'"),
    ("no sim", "structure ro_inv_x1_5: no field 'sim'"),
    ("no ss corner", f"structure ro_inv_x1_5: no field '{SS}'"),
    ("vector without volts", "no field 'volts'"),
    ("a list", "not a record"),
])
def test_damaged_record_is_named_and_the_old_sheet_stays(how, says, tmp_path, macro_dir):
    rep = tmp_path / "rep"
    assert _run(["sheet", "--out", str(rep)], tmp_path, macro_dir).returncode == 0
    (macro_dir / "macro.json").write_text(_damage(_records(), how))
    before = _tree(tmp_path)
    line = _refused(_run(["sheet", "--out", str(rep)], tmp_path, macro_dir))
    assert line.startswith(f"evtrit: error: sheet: {macro_dir / 'macro.json'}: "), line
    assert says in line, line
    assert _tree(tmp_path) == before


def test_damaged_readout_record_is_named(tmp_path):
    out = tmp_path / "out"
    f = out / "readout_pad_driver" / "result.json"
    f.parent.mkdir(parents=True)
    f.write_text('{\n "name": "readout_pad_driver",\n "sim": \n')
    before = _tree(tmp_path)
    line = _refused(_run(["ro", "--cell", "inv_x1", "--stages", "5", "--out", str(out)], tmp_path))
    assert line == f"evtrit: error: ro: {f}: not JSON (line 4)"
    assert _tree(tmp_path) == before


def test_damaged_earlier_record_is_built_again_not_reused(tmp_path):
    d = designs.ring("inv_x1", 3, dividers=1)
    f = tmp_path / d.name / "result.json"
    f.parent.mkdir()
    f.write_text('{"name": "ro_inv_x1_3", "ok": true,')
    assert macro._reusable(d, 0.0, tmp_path) is None


def test_sheet_files_are_written_together(tmp_path, monkeypatch):
    files = {tmp_path / n: f"new {n}\n" for n in SHEET}
    for f in files:
        f.write_text("old\n")
    real = Path.write_text

    def fail_on_last(self, text, *a, **k):
        if self.name.startswith(".array_golden.csv."):
            real(self, text[:3], *a, **k)
            raise OSError(28, "No space left on device")
        return real(self, text, *a, **k)
    monkeypatch.setattr(Path, "write_text", fail_on_last)
    with pytest.raises(OSError):
        geom.write_texts(files)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(SHEET)
    assert all(f.read_text() == "old\n" for f in files)


# -- structure views ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ring():
    return core.build(designs.ring("inv_x1", 3, dividers=1))


def test_structure_views_leave_no_temporary_file(ring, tmp_path):
    files = core.write(ring, tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(f.name for f in files.values())
    assert files["gds"].read_bytes()[:4] == b"\x00\x06\x00\x02"     # a GDS HEADER record


class _HalfWritten:
    """A GDS library whose writer stops midway, as on a full disk."""

    def write_gds(self, path, **_):
        Path(path).write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\x00" * 64)
        raise OSError(28, "No space left on device")


@pytest.mark.parametrize("fails", ["gds", "lef"])
def test_failed_structure_write_leaves_the_old_views(ring, fails, tmp_path, monkeypatch):
    fresh, old = tmp_path / "fresh", tmp_path / "old"
    core.write(ring, old)
    before = _tree(old)
    if fails == "gds":
        monkeypatch.setattr(geom.Layout, "library", lambda self: _HalfWritten())
    else:
        real = Path.write_text

        def half(self, text, *a, **k):
            if ".lef." in self.name:
                real(self, text[: len(text) // 2], *a, **k)
                raise OSError(28, "No space left on device")
            return real(self, text, *a, **k)
        monkeypatch.setattr(Path, "write_text", half)
    for d in (fresh, old):
        with pytest.raises(OSError):
            core.write(ring, d)
    assert list(fresh.iterdir()) == []
    assert _tree(old) == before
