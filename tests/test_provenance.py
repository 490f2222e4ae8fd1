"""Where the sources come from (evtrit.provenance): no project file gives the work to a person, a
schematic with a mark of an extraction is refused, and a run that writes a file of the checkout
is named. Each check with its planted cases just past and just inside."""
import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from evtrit import cells, provenance
from evtrit.landing import REPO

INV = cells.get("inv_x1").cdl.read_text()


# -- the wording of the project's files ------------------------------------------------------------
def test_no_project_file_gives_the_work_to_a_person():
    hits = [f"{name}:{n}: {phrase}" for name, text in provenance.text_files(REPO)
            for n, phrase in provenance.attributions(text)]
    assert hits == [], "\n".join(hits)


def test_no_commit_message_gives_the_work_to_a_person():
    msgs = provenance.commit_messages(REPO)
    if msgs is None:    # a copy without git's records carries no message to read
        assert not (REPO / ".git").exists()
        return
    assert msgs
    hits = [f"{m.split()[0]}: {phrase}" for m in msgs for _, phrase in provenance.attributions(m)]
    assert hits == [], "\n".join(hits)


def _planted() -> dict[str, list[str]]:
    """tests/cases/provenance/planted.txt: its sections, the templates of [past] expanded."""
    sec: dict[str, list[str]] = {}
    cur = None
    for ln in (Path(__file__).parent / "cases" / "provenance" / "planted.txt").read_text().splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        if ln.startswith("["):
            cur = sec.setdefault(ln.strip("[]"), [])
        else:
            cur.append(ln)
    deeds = sec.pop("deeds")[0].split()
    sec["past"] = sorted({t.format(joint=j, deed=d) for t in sec["past"]
                          for j, d in itertools.product(("-", " ", "", "\u2010", "_"), deeds)})
    return sec


PLANTED = _planted()
PAST, INSIDE = PLANTED["past"], PLANTED["inside"]
# one file of each kind the project writes, with the place of the phrase
CARRIERS = {"cdl": "* inv_x1: binary inverter.\n* {}.\n.subckt inv_x1 A Y VDD VSS VMID\n.ends\n",
            "v": "// inv_x1\n// {} functional model.\nmodule inv_x1 (A, Y);\nendmodule\n",
            "py": '"""The cell compiler.\n\nA cell is {} as chains of devices."""\nX = 1\n',
            "md": "# Cells\n\nThe schematics are {}.\n"}


@pytest.mark.parametrize("kind", sorted(CARRIERS))
@pytest.mark.parametrize("phrase", PAST)
def test_attribution_is_caught(phrase, kind):
    text = CARRIERS[kind].format(phrase)
    hits = provenance.attributions(text)
    line = CARRIERS[kind].split("{}")[0].count("\n") + 1
    assert [n for n, _ in hits] == [line], (phrase, kind, hits)


@pytest.mark.parametrize("phrase", INSIDE)
def test_words_that_give_no_work_to_a_person_pass(phrase):
    for kind, carrier in CARRIERS.items():
        assert provenance.attributions(carrier.format(phrase)) == [], (phrase, kind)


def _git(root: Path, *args: str) -> None:
    provenance._git(root, "-c", "user.name=evtrit", "-c", "user.email=ci@evtrit.invalid", *args)


def _checkout(tmp_path: Path, files: dict[str, str] | None = None) -> Path:
    """A git checkout with one commit, the project's own .gitignore and ``files``."""
    root = tmp_path / "repo"
    files = {"src/a.cdl": INV, "src/a.v": "// model\n", ".gitignore": (REPO / ".gitignore").read_text(),
             "tests/fixtures/kit.txt": "notes from elsewhere\n", **(files or {})}
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    _git(root, "init", "-q")
    _git(root, "add", "-A")
    _git(root, "commit", "-q", "-m", "Cells: inv_x1")
    return root


# what a run leaves beside the sources, which .gitignore hides, and what it does not hide
LEFT = {"build/x.cdl": "*\n", "src/sub/build/y.txt": "*\n", ".venv/lib/pip/req.py": f"# {PAST[0]}\n",
        "src/evtrit/__pycache__/m.pyc": "\0", "src/evtrit.egg-info/PKG-INFO": "*\n", "run.log": "*\n",
        "out.spef": "*\n", "blk.def": "*\n", ".pytest_cache/v": "*\n", "src/c.pyc": "\0"}
KEPT = {"tests/cases/orfs_logs/5_2_route.log": "[INFO GRT] routed\n", "src/build.py": "X = 1\n",
        "tools/build": "*\n", "docs/logs.md": "# logs\n"}


@pytest.mark.parametrize("form", ["own clone", "clone of another user", "copy without git's records"])
def test_the_checkout_is_its_sources_in_every_form(tmp_path, monkeypatch, form):
    root = _checkout(tmp_path, KEPT)
    want = sorted(["src/a.cdl", "src/a.v", ".gitignore", "tests/fixtures/kit.txt", *KEPT, "src/b.cdl"])
    (root / "src" / "b.cdl").write_text(INV)                               # new, not yet committed
    for name, text in LEFT.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    if form == "clone of another user":
        monkeypatch.setenv("GIT_TEST_ASSUME_DIFFERENT_OWNER", "1")        # git: dubious ownership
        assert provenance.commit_messages(root)[0].endswith("Cells: inv_x1")
    if form == "copy without git's records":
        shutil.rmtree(root / ".git")
        assert provenance.commit_messages(root) is None
    assert provenance.files(root) == want
    assert [n for n, _ in provenance.text_files(root)] == [n for n in want if not n.startswith("tests/fixtures/")]


def test_the_walk_agrees_with_git_on_the_project_ignore_rules(tmp_path):
    root = _checkout(tmp_path, {**LEFT, **KEPT})     # git add -A keeps out what .gitignore hides
    listed = provenance.files(root)
    assert not set(LEFT) & set(listed) and set(KEPT) <= set(listed)
    assert sorted(provenance._walk(root)) == listed


def test_a_commit_message_is_read_from_a_clone_of_another_user(tmp_path, monkeypatch):
    root = _checkout(tmp_path)
    _git(root, "commit", "-q", "--allow-empty", "-m", f"Cells: the inverter, {PAST[0]}")
    monkeypatch.setenv("GIT_TEST_ASSUME_DIFFERENT_OWNER", "1")
    msgs = provenance.commit_messages(root)
    assert len(msgs) == 2 and [len(provenance.attributions(m)) for m in msgs] == [1, 0]


def test_git_records_it_cannot_read_are_an_error_not_an_empty_history(tmp_path):
    root = _checkout(tmp_path)
    shutil.rmtree(root / ".git")
    (root / ".git").write_text("gitdir: /nonexistent\n")                 # records that lead nowhere
    with pytest.raises(subprocess.CalledProcessError):
        provenance.commit_messages(root)


@pytest.mark.parametrize("pattern", ["src/**/x.log", "a\\#b"])
def test_an_ignore_rule_the_reader_does_not_know_is_refused(tmp_path, pattern):
    (tmp_path / ".gitignore").write_text(f"build/\n{pattern}\n")
    with pytest.raises(ValueError, match="not read by evtrit.provenance"):
        provenance.files(tmp_path)


def test_scan_names_the_one_file_that_gives_the_work_to_a_person(tmp_path):
    root = _checkout(tmp_path)
    phrase = PAST[0]
    (root / "src" / "b.cdl").write_text(INV.replace("binary inverter", f"binary inverter, {phrase}"))
    (root / "tests" / "fixtures" / "kit.txt").write_text(f"{phrase}, elsewhere\n")   # taken, not ours
    (root / "build").mkdir()
    (root / "build" / "x.cdl").write_text(f"{phrase}\n")                           # ignored folder
    hits = [(name, n) for name, text in provenance.text_files(root) for n, _ in provenance.attributions(text)]
    assert hits == [("src/b.cdl", 1)]


# -- the checkout before and after a run -----------------------------------------------------------
def test_source_guard_names_each_file_a_run_writes(tmp_path):
    root = _checkout(tmp_path)
    before = provenance.state(root)
    (root / "build").mkdir()
    (root / "build" / "a.ext.spice").write_text("* extraction\n")       # the run's own folder
    assert provenance.changed(before, provenance.state(root)) == []
    sch = root / "src" / "a.cdl"
    sch.write_text(INV.replace("w=0.65", "w=0.64"))                       # one digit of a schematic
    assert provenance.changed(before, provenance.state(root)) == ["src/a.cdl (changed)"]
    sch.write_text(INV)
    (root / "src" / "b.cdl").write_text(INV)
    assert provenance.changed(before, provenance.state(root)) == ["src/b.cdl (added)"]
    (root / "src" / "b.cdl").unlink()
    (root / "src" / "a.v").unlink()
    assert provenance.changed(before, provenance.state(root)) == ["src/a.v (removed)"]


# -- a schematic's marks of an extraction ----------------------------------------------------------
def _plant(old: str, new: str) -> str:
    assert old in INV, old
    return INV.replace(old, new, 1)


DEV_N = next(ln for ln in INV.splitlines() if "nfet" in ln)
MARKS = {
    "Magic's header": _plant(".subckt", "* NGSPICE file created from inv_x1.ext - technology: sky130A\n.subckt"),
    "KLayout's device comment": _plant(".subckt", "* device instance $1 r0 *1 0.5,1 sky130_fd_pr__nfet_01v8\n.subckt"),
    "one device's drain area": _plant(DEV_N, DEV_N + " ad=0.195"),
    "one device's source perimeter": _plant(DEV_N, DEV_N + " ps=1.9"),
    "one area on a continuation line": _plant(DEV_N, DEV_N + "\n+ as=0.195"),
    "a device numbered X0": _plant(DEV_N, "X0" + DEV_N[DEV_N.index(" "):]),
    "a device numbered M$1": _plant(DEV_N, "M$1" + DEV_N[DEV_N.index(" "):]),
    "a node Y.t0": _plant(DEV_N, DEV_N.replace(" Y ", " Y.t0 ", 1)),
    "a node A.n1": _plant(DEV_N, DEV_N.replace(" A ", " A.n1 ", 1)),
    "a node a_27_n53#": _plant(DEV_N, DEV_N.replace(" Y ", " a_27_n53# ", 1)),
    "a node $5": _plant(DEV_N, DEV_N.replace(" Y ", " $5 ", 1)),
    "a bare C": _plant(".ends", "C0 Y VSS 0.01f\n.ends"),
    "a bare R": _plant(".ends", "R3 Y Y1 8.63\n.ends"),
}
CLEAN = {
    "the schematic": INV,
    "a device named XM0": _plant(DEV_N, "XM0" + DEV_N[DEV_N.index(" "):]),
    "a node yt0 and Y_t0": _plant(DEV_N, DEV_N.replace(" Y ", " yt0 ", 1)).replace(" Y ", " Y_t0 "),
    "a comment naming ad= and created from the circuit": _plant(".subckt", "* ad= is left to the layout; created from the circuit\n.subckt"),
    "a cell instance X1": _plant(".ends", ".ends\n.subckt top A Y VDD VSS VMID\nX1 A Y VDD VSS VMID inv_x1\n.ends"),
    "a kit resistor device": _plant(".ends", "XR1 Y Y1 VSS sky130_fd_pr__res_generic_po w=0.33 l=1\n.ends"),
    "fingers and multiplier": _plant(DEV_N, DEV_N + " nf=1 m=1"),
}


@pytest.mark.parametrize("what", sorted(MARKS))
def test_extraction_mark_is_caught(what):
    text = MARKS[what]
    lines = text.splitlines()
    line = next(n for n, (a, b) in enumerate(itertools.zip_longest(INV.splitlines(), lines), 1) if a != b)
    while lines[line - 1].startswith("+"):     # a continuation: the mark is on its statement's line
        line -= 1
    marks = provenance.extraction_marks(text)
    assert marks and all(m.startswith(f"line {line}:") for m in marks), (what, marks)


@pytest.mark.parametrize("what", sorted(CLEAN))
def test_schematic_without_marks_passes(what):
    assert provenance.extraction_marks(CLEAN[what]) == [], what


def test_every_library_schematic_is_free_of_marks():
    marks = {c.name: provenance.schematic_marks(c.cdl) for c in cells.all_cells()}
    assert {name: m for name, m in marks.items() if m} == {}


def test_included_file_is_read(tmp_path):
    (tmp_path / "cell.cdl").write_text(MARKS["one device's drain area"])
    top = tmp_path / "top.spice"
    top.write_text('.include "cell.cdl"\n.subckt top A Y VDD VSS VMID\nXI A Y VDD VSS VMID inv_x1\n.ends\n')
    marks = provenance.schematic_marks(top)
    assert len(marks) == 1 and "cell.cdl" in marks[0], marks


def test_landing_fails_on_a_moved_file():
    from evtrit.landing import checkout_verdict
    line, same = checkout_verdict([])
    assert same and line.endswith("pass"), line
    line, same = checkout_verdict(["src/evtrit/cells/cdl/inv_x1.cdl (changed)"])
    assert not same and "FAIL, 1 file(s): src/evtrit/cells/cdl/inv_x1.cdl (changed)" in line, line
