"""Where the sources come from, and what the project's files may say about it.

A cell's schematic (cells/cdl/<cell>.cdl) is a source file, written from the circuit; its
Verilog model (cells/verilog/<cell>.v) one written from its function. LVS against a netlist
taken from the layout would prove nothing, so three checks hold them so:

* no command writes a source: the landing check takes the digest of every file of the checkout
  (``files``: git's tracked and not-ignored files, or what .gitignore does not hide in a copy
  without git's records) before its stages and after them, and fails naming any
  file a stage changed, added or removed (``state``, ``changed``);
* LVS refuses a schematic that carries a mark of an extraction (``extraction_marks``): Magic's or
  KLayout's header, a device with diffusion areas or perimeters (ad, as, pd, ps), a kit device
  numbered by the extractor (X0, M$1), an extractor's node name (Y.t0, A.n1, a_27_n53#, w_n4_1#,
  $5), a bare R or C element (the cells are kit devices only: a bare R or C is a parasitic);
* no project file says who did the work (``attributions``): a file says what a source is and
  which command writes what.

What no check can tell: a netlist copied from an extraction and then cleared of every mark
(devices renamed, areas and parasitics removed) passes the second check. The first one holds
that no command of the project does so.
"""
from __future__ import annotations

import fnmatch
import hashlib
import os
import re
import subprocess
from pathlib import Path

# -- marks of an extraction in a schematic -------------------------------------------------------
_HEADER = re.compile(r"^\*.*\b(file created from \S+\.ext|technology:\s*\S+|device instance \$\d+)", re.I)
_KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
_AREA = re.compile(r"(?<![\w.])(ad|as|pd|ps)\s*=", re.I)
_NUMBERED = re.compile(r"^x?(\d+|m?\$\d+)$", re.I)          # X0, X12, M$1, $3
_NODE = re.compile(r"^([^\s.]+\.[tn]\d+|[aw]_n?\d+_n?\d+#|\$[iI]?\d+)$")
_BARE_RC = re.compile(r"^[rc]\S*\s+\S+\s+\S+\s+[-+.\d][\w.+-]*\s*$", re.I)


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """(first line number, SPICE line with its '+' continuations joined)."""
    out: list[tuple[int, str]] = []
    for n, ln in enumerate(text.splitlines(), 1):
        s = ln.strip()
        if s.startswith("+") and out and not out[-1][1].startswith("*"):
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        elif s:
            out.append((n, s))
    return out


def extraction_marks(text: str, where: str = "") -> list[str]:
    """Every mark of an extraction in a SPICE netlist's text, one line each ('where:N: what')."""
    marks = []
    for n, s in _logical_lines(text):
        at = f"{where}:{n}" if where else f"line {n}"
        if s.startswith("*"):
            if _HEADER.match(s):
                marks.append(f"{at}: an extractor's header ({s[:60]})")
            continue
        if s.startswith("."):
            continue
        f = s.split()
        dev = _KIT_DEVICE.search(s)
        if dev and _AREA.search(s):
            marks.append(f"{at}: {f[0]} has diffusion areas or perimeters (ad/as/pd/ps come from a layout)")
        if dev and _NUMBERED.match(f[0]):
            marks.append(f"{at}: {f[0]} is numbered as an extractor numbers devices")
        nodes = [t for t in f[1:] if "=" not in t and not _KIT_DEVICE.fullmatch(t)]
        marks += [f"{at}: node {t} is named as an extractor names nodes" for t in nodes if _NODE.match(t)]
        if not dev and _BARE_RC.match(s):
            marks.append(f"{at}: {f[0]} is a bare R or C element (a parasitic)")
    return marks


def schematic_marks(path: Path) -> list[str]:
    """extraction_marks of a schematic file and of every file it includes (.include / .inc)."""
    path = Path(path)
    text = path.read_text()
    marks = extraction_marks(text, str(path))
    for m in re.finditer(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", text, re.M | re.I):
        inc = (path.parent / m.group(1)).resolve()
        if inc.is_file():
            marks += schematic_marks(inc)
    return marks


# -- who did the work ------------------------------------------------------------------------------
_SEP = r"[\s_\-\u2010-\u2015]*"
_DEED = (r"(written|wrote|write|drawn|drew|draw|made|make|coded|crafted|placed|routed|tuned|edited|"
         r"typed|entered|picked|laid|derived|computed|calculated|checked|copied|traced|generated|"
         r"built|assembled|converted|transcribed|maintained|done|did)")
_WHO = r"(hand|a\s+human|humans?|a\s+person|persons|people|someone|somebody|the\s+author|me|us|myself)"
ATTRIBUTION = re.compile(
    r"\b(hand|human|person|people|someone|somebody|author)" + _SEP + _DEED + r"\b"
    r"|\b" + _DEED + r"\s+(by|from)\s+" + _WHO + r"\b"
    r"|\bby\s+hand\b|\bmanually\b|\bmanual\s+(layout|placement|routing|edits?|entry|work|steps?|tuning|sizing)\b"
    r"|\bby\s+eye\b|\beyeball(ed|ing)?\b"
    r"|(?-i:\bI)\s+(wrote|drew|made|typed|measured|ran|checked|chose|edited|added|fixed|found|did|copied|traced)\b",
    re.I)


def attributions(text: str) -> list[tuple[int, str]]:
    """(line number, phrase) of every phrase that gives the work to a person."""
    return [(n, m.group(0)) for n, ln in enumerate(text.splitlines(), 1) for m in ATTRIBUTION.finditer(ln)]


# -- the files of the checkout ---------------------------------------------------------------------
def _git(root: Path, *args: str) -> str:
    """git's output in root; a checkout that belongs to another user is read as well (a CI clone
    made by one account and run by another: git would refuse it as of dubious ownership)."""
    return subprocess.run(["git", "-c", "safe.directory=*", *args], cwd=root, capture_output=True,
                          check=True).stdout.decode()


def _ignore_rules(root: Path) -> list[tuple[bool, bool, bool, str]]:
    """root/.gitignore as (negated, folders only, anchored to root, pattern); a form this reader
    does not know ('**', a backslash) is refused, not guessed."""
    rules = []
    f = root / ".gitignore"
    for ln in (f.read_text().splitlines() if f.is_file() else []):
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        if "**" in ln or "\\" in ln:
            raise ValueError(f"{f}: the pattern '{ln}' is not read by evtrit.provenance")
        neg = ln.startswith("!")
        ln = ln[neg:]
        folder = ln.endswith("/")
        ln = ln.rstrip("/")
        rules.append((neg, folder, "/" in ln, ln.lstrip("/")))
    return rules


def _ignored(rel: str, is_dir: bool, rules: list[tuple[bool, bool, bool, str]]) -> bool:
    """git's verdict on one path: the last pattern that matches it decides."""
    out = False
    for neg, folder, anchored, pat in rules:
        if (is_dir or not folder) and fnmatch.fnmatchcase(rel if anchored else rel.rsplit("/", 1)[-1], pat):
            out = not neg
    return out


def _walk(root: Path) -> set[str]:
    """The files of a checkout without git's records (a copy, an archive): every file under root
    that .gitignore does not hide, .git left out."""
    rules, names = _ignore_rules(root), set()
    for d, dirs, fnames in os.walk(root):
        rel = Path(d).relative_to(root).as_posix()
        pre = "" if rel == "." else rel + "/"
        dirs[:] = sorted(x for x in dirs if x != ".git" and not _ignored(pre + x, True, rules))
        names |= {pre + f for f in fnames if not _ignored(pre + f, False, rules)}
    return names


def files(root: Path) -> list[str]:
    """The checkout's files, relative to root: git's tracked and untracked, not-ignored files, or,
    where root holds no git records or git cannot read them, every file that .gitignore does not
    hide (``_walk``)."""
    root = Path(root)
    if (root / ".git").exists():
        try:
            return sorted(n for n in _git(root, "ls-files", "-z", "--cached", "--others",
                                          "--exclude-standard").split("\0") if n)
        except (OSError, subprocess.CalledProcessError):
            pass
    return sorted(_walk(root))


def commit_messages(root: Path) -> list[str] | None:
    """Every commit message of the checkout's history, each '<short hash> <message>'; None for a
    checkout without git's records (there is no message to read). git failing on a checkout that
    has them is an error, never an empty history."""
    root = Path(root)
    if not (root / ".git").exists():
        return None
    return [m.strip() for m in _git(root, "log", "--format=%h %B%x00").split("\0") if m.strip()]


def state(root: Path) -> dict[str, str]:
    """{file: sha256} of the checkout (``files``); a file listed but gone maps to ''."""
    root = Path(root)
    return {n: (hashlib.sha256((root / n).read_bytes()).hexdigest() if (root / n).is_file() else "")
            for n in files(root)}


def changed(before: dict[str, str], after: dict[str, str]) -> list[str]:
    """The files whose bytes differ, that appeared or that went, as 'name (changed|added|removed)'."""
    out = []
    for n in sorted(set(before) | set(after)):
        b, a = before.get(n), after.get(n)
        if b == a:
            continue
        out.append(f"{n} ({'added' if not b else 'removed' if not a else 'changed'})")
    return out


# files taken from elsewhere, and the wording check's planted phrases
NOT_OURS = ("tests/fixtures/", "tests/cases/provenance/")


def text_files(root: Path, skip: tuple[str, ...] = NOT_OURS) -> list[tuple[str, str]]:
    """(name, text) of the checkout's text files, those of ``skip`` left out."""
    out = []
    for n in files(root):
        if n.startswith(skip) or not (Path(root) / n).is_file():
            continue
        data = (Path(root) / n).read_bytes()
        if b"\0" in data:
            continue
        out.append((n, data.decode("utf-8", "replace")))
    return out
