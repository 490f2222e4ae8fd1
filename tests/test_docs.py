"""The design documents: every figure in docs/ is filled in by `evtrit docs` from the repository,
and no document names a folder outside the repository or a repository file that does not exist.

No simulation: the documents are rendered again from their sources (docs/src/) and the committed
results they read (lib/, reports/sim/, reports/sheet.csv, the schematics), and compared.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from evtrit import docs, report

CASES = Path(__file__).parent / "cases" / "docs"


def _marked(path: Path) -> tuple[set[int], set[int]]:
    """Line numbers of a case file marked "(must be caught)" and "(must pass)"."""
    caught, passes = set(), set()
    for k, line in enumerate(path.read_text().splitlines(), 1):
        if "(must be caught)" in line:
            caught.add(k)
        elif "(must pass)" in line:
            passes.add(k)
    return caught, passes


def _lines(found: list[str]) -> set[int]:
    return {int(re.match(r"[^:]+:(\d+):", f).group(1)) for f in found}


# ---- the repository as it is ---------------------------------------------------------------
def test_documents_are_what_evtrit_docs_writes():
    assert docs.sources(), "no document sources in docs/src"
    assert docs.stale() == []


def test_sources_write_no_figure_as_a_literal():
    bad = [f for s in docs.sources() for f in docs.literal_figures(s.read_text(), s.name)]
    assert bad == []


def test_readme_blocks_equal_the_committed_reports():
    assert docs.readme_stale() == []


def test_no_document_names_a_folder_outside_or_a_missing_file():
    names = [d.relative_to(docs.REPO).as_posix() for d in docs.documents()]
    assert "README.md" in names and "docs/ternary-design.md" in names and "reports/not-yet-met.md" in names
    bad = [f for d in docs.documents() for f in docs.bad_paths(d.read_text(), d.name)]
    assert bad == []


# ---- damaged cases -----------------------------------------------------------------------------
def test_literal_figure_in_a_source_is_caught():
    """Each kind of figure written as a literal (a decimal, a count with its unit, a transistor
    count) is caught on its own line; the same sentence with a placeholder, rule names, layer
    names and logic values pass. The passing lines render."""
    case = CASES / "figures.md"
    caught, passes = _marked(case)
    found = _lines(docs.literal_figures(case.read_text(), case.name))
    assert caught and found == caught
    ok = "\n".join(line for k, line in enumerate(case.read_text().splitlines(), 1) if k in passes)
    out = docs.render(ok, case.name)
    assert f"is {docs.Figures().nm('sti_subrail', 'tt')} % of VDD" in out and "{{" not in out


def test_folder_outside_or_missing_file_is_caught():
    """An absolute folder, a home folder, a way out of the repository, a repository file that is
    not there (also one alternative of a brace list) are caught; files that are there, a
    placeholder in a path, a test's node id and the kit's folder by its variable pass."""
    case = CASES / "paths.md"
    caught, passes = _marked(case)
    found = _lines(docs.bad_paths(case.read_text(), case.name))
    assert caught and passes and found == caught


def test_device_roles_must_name_the_schematic():
    """The devices table takes its sizes from the schematic and its roles from the source; a role
    list that leaves a device out, or names one the schematic does not have, is an error."""
    src = (CASES / "roles.md").read_text()
    out = docs.render(src, "roles.md")
    assert "| XMN | nfet_01v8 | p band (VSS) | Y A VSS | 0.9 x 3 / 0.15 | pull-down (wide) |" in out
    with pytest.raises(docs.DocError, match="without a role: \\['XMP'\\]"):
        docs.render(src.replace("XMP weak pull-up (long L)\n", ""), "roles.md")
    with pytest.raises(docs.DocError, match="not in the schematic: \\['XMQ'\\]"):
        docs.render(src.replace("}}", "XMQ a device the schematic does not have\n}}"), "roles.md")


@pytest.fixture
def copy(tmp_path) -> Path:
    """A copy of what the documents are made from: docs/, reports/ and README.md copied; lib/,
    the schematics and the flow's scripts linked."""
    for d in ("docs", "reports"):
        shutil.copytree(docs.REPO / d, tmp_path / d)
    shutil.copy(docs.REPO / "README.md", tmp_path / "README.md")
    for d in ("lib", "src", "flow", "tests"):
        (tmp_path / d).symlink_to(docs.REPO / d)
    assert docs.stale(tmp_path) == [] and docs.readme_stale(tmp_path) == []
    return tmp_path


def test_document_behind_its_figures_is_caught(copy):
    """A figure changed in a document, or a result changed under it, makes the document stale
    (named with its line); a change below the document's precision does not."""
    doc = copy / "docs" / "ternary-design.md"
    text = doc.read_text()
    least = docs.Figures(copy).nm("sti_subrail", "tt")
    k = text.index(least)
    doc.write_text(text[:k] + least[:-1] + str((int(least[-1]) + 1) % 10) + text[k + len(least):])
    found = docs.stale(copy)
    assert len(found) == 1 and found[0].startswith(f"docs/ternary-design.md:{text[:k].count(chr(10)) + 1}:")
    doc.write_text(text)
    res = copy / "reports" / "sim" / "sti_subrail.sim.json"
    data = json.loads(res.read_text())
    fr = data["tt_025C_1v80"]["values"]["dc"]["nm_frac"]
    state = min(fr, key=fr.get)
    fr[state] += 1e-9                      # below the two decimals of a percentage: unchanged
    res.write_text(json.dumps(data))
    assert docs.stale(copy) == []
    fr[state] += 1e-4                      # 0.01 % of VDD: the document is behind
    res.write_text(json.dumps(data))
    found = docs.stale(copy)
    assert len(found) == 1 and found[0].startswith("docs/ternary-design.md:")


def test_readme_block_behind_its_report_is_caught(copy):
    """A README block that comes from a committed report (the ternary table, the not-yet-met
    list, the Liberty checker's result) is caught when it differs from the report."""
    readme = copy / "README.md"
    text = readme.read_text()
    for begin, end in ((report.SBEGIN, report.SEND), (report.NBEGIN, report.NEND), (report.LBEGIN, report.LEND)):
        a, b = text.index(begin), text.index(end)
        damaged = text[:a] + text[a:b].replace("|", "| ", 1) + text[b:]
        readme.write_text(damaged)
        found = docs.readme_stale(copy)
        assert len(found) == 1 and found[0].startswith(f"README.md:{text[:a].count(chr(10)) + 2}:"), (begin, found)
    readme.write_text(text)
    assert docs.readme_stale(copy) == []
