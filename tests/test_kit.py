"""A wrong or missing kit: every command that reads the kit gives one line on stderr naming what is
missing, exit code 2, and makes no folder or file; the kit check itself names each missing thing.

The wrong kit is the made-up name ``nokit``. Each command runs in an empty folder with every
output path inside it, and the folder must still be empty afterwards."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from evtrit import cli, pdk
from evtrit import structures

REPO = Path(__file__).resolve().parents[1]
PY = sys.executable

# every entry point that reads the kit, with outputs inside the folder it runs in
KIT_RUNS = {
    "cell": ["-m", "evtrit.cli", "cell", "inv_x1", "--out", "out"],
    "check": ["-m", "evtrit.cli", "check", "inv_x1", "-j", "1", "--build", "b"],
    "sim": ["-m", "evtrit.cli", "sim", "inv_x1", "--out", "out", "--build", "b"],
    "abut": ["-m", "evtrit.cli", "abut", "--build", "b"],
    "liberty": ["-m", "evtrit.cli", "liberty", "--cells", "inv_x1", "-j", "1", "--out", "out", "--build", "b"],
    "compare": ["-m", "evtrit.cli", "compare", "-j", "1", "--out", "out/compare.md", "--build", "b"],
    "ro": ["-m", "evtrit.cli", "ro", "--cell", "inv_x1", "--stages", "5", "--out", "out"],
    "chain": ["-m", "evtrit.cli", "chain", "--cell", "inv_x1", "--taps", "3", "--out", "out"],
    "array": ["-m", "evtrit.cli", "array", "--rows", "2", "--cols", "2", "--out", "out"],
    "macro": ["-m", "evtrit.cli", "macro", "--out", "out"],
    "evtrit.charlib": ["-m", "evtrit.charlib", "--cells", "inv_x1", "-j", "1", "--out", "out", "--build", "b"],
    "evtrit.libcheck": ["-m", "evtrit.libcheck", "--lib", str(REPO / "lib"), "--cells", "inv_x1", "-j", "1",
                        "--build", "b", "--markdown", "out/libcheck.md"],
    "evtrit.structures": ["-m", "evtrit.structures", "verify", "--out", "out"],
    "evtrit.verify.xor": ["-m", "evtrit.verify.xor", "inv_x1", "-j", "1", "--workdir", "b"],
    "evtrit.block": ["-m", "evtrit.block", "--build", "b"],
    "evtrit.routebench": ["-m", "evtrit.routebench", "--no-kit", "--rtl", str(REPO / "tests/cases/block.v"),
                          "-j", "1", "--build", "b", "--report", "out/routing.md"],
    "evtrit.landing": ["-m", "evtrit.landing", "-j", "1", "--build", "b"],
    "evtrit.views.render": ["-m", "evtrit.views.render", "--png", "out/template.png", "--build", "b"],
    "evtrit.bench.compare": ["-m", "evtrit.bench.compare", "-j", "1", "--out", "out/compare.md", "--build", "b"],
}
NO_KIT = {"list", "library", "readme", "docs", "sheet"}   # commands that never read the kit
ENTRY_MODULES = {"evtrit.cli"} | {k for k in KIT_RUNS if k.startswith("evtrit.")}


def _env(**kit) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in ("PDK", "PDK_ROOT")}
    env.update({k: v for k, v in kit.items() if v is not None})
    return env


BAD = {   # kind -> (kit variables, words the one line must hold)
    "nokit": (dict(PDK="nokit", PDK_ROOT=os.environ.get("PDK_ROOT")), ["nokit", "kit root"]),
    "unset_root": (dict(PDK="sky130A"), ["kit root is not set", "PDK_ROOT"]),
}


def _run(args: list[str], cwd: Path, env: dict, exe: str = PY) -> subprocess.CompletedProcess:
    return subprocess.run([exe, *args], cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def _left(d: Path) -> list[str]:
    return sorted(str(p.relative_to(d)) for p in d.rglob("*"))


def test_every_command_is_sorted_by_its_use_of_the_kit():
    """A new command or entry point must be named here, with or without the kit, so that it is
    run below."""
    sub = next(a for a in cli.parser()._actions if isinstance(a, argparse._SubParsersAction))
    kit = {n for n, p in sub.choices.items() if p.get_default("kit")}
    assert kit == {k for k in KIT_RUNS if not k.startswith("evtrit.")}
    assert set(sub.choices) - kit == NO_KIT
    found = set()
    for f in (REPO / "src").rglob("*.py"):
        mod = ".".join(f.relative_to(REPO / "src").with_suffix("").parts)
        if f.name == "__main__.py":
            found.add(mod.removesuffix(".__main__"))
        elif '__name__ == "__main__"' in f.read_text():
            found.add(mod)
    assert found == ENTRY_MODULES


def _refused_alone(p: subprocess.CompletedProcess, ran_in: Path, words: list[str]) -> None:
    """Exit 2, one line on stderr holding every word, and the folder it ran in still empty."""
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stderr[-2000:])
    assert len(lines) == 1 and all(w in lines[0] for w in words), p.stderr
    assert _left(ran_in) == []


@pytest.mark.parametrize("kind", sorted(BAD))
@pytest.mark.parametrize("command", sorted(KIT_RUNS))
def test_a_wrong_kit_costs_one_line_and_no_file(tmp_path, command, kind):
    kit, words = BAD[kind]
    _refused_alone(_run(KIT_RUNS[command], tmp_path, _env(**kit)), tmp_path, words)


@pytest.mark.parametrize("kind", sorted(BAD))
def test_the_console_script(tmp_path, kind):
    """evtrit cell inv_x1 --out out1, as a user types it, with the kit named nokit or no kit root."""
    kit, words = BAD[kind]
    p = _run(["cell", "inv_x1", "--out", "out1"], tmp_path, _env(**kit), exe=str(Path(PY).parent / "evtrit"))
    _refused_alone(p, tmp_path, words)


def test_commands_without_the_kit_work_without_it(tmp_path):
    env = _env(PDK="nokit", PDK_ROOT=os.environ.get("PDK_ROOT"))
    p = _run(["-m", "evtrit.cli", "library", "--out", "out"], tmp_path, env)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "out" / "evtrit.lef").read_bytes() == (REPO / "lib" / "evtrit.lef").read_bytes()
    p = _run(["-m", "evtrit.cli", "list", "--status", "nothing.json"], tmp_path, env)
    assert p.returncode == 0 and "inv_x1" in p.stdout, p.stderr


def test_the_kit_check_holds_every_kit_file_the_code_reads():
    """Each place that opens a kit file names it by one of pdk's names, and the kit check holds it."""
    calls = named = 0
    for f in (REPO / "src").rglob("*.py"):
        text = f.read_text()
        calls += len(re.findall(r"\b(?:tech|ref)_file\((?!rel\b)", text))
        for part, name in re.findall(r"\b(tech|ref)_file\((?:pdk\.)?([A-Z][A-Z_]*)\)", text):
            named += 1
            assert getattr(pdk, name) in (pdk.TECH_FILES if part == "tech" else pdk.REF_FILES), (f.name, name)
    assert calls == named > 10


def _farm(root: Path, leave_out: str | None = None, name: str = pdk.KIT) -> Path:
    """A kit root whose kit holds a link to each file evtrit reads of the real kit, but one."""
    real = Path(os.environ["PDK_ROOT"]) / pdk.KIT
    for part, files in (("libs.tech", pdk.TECH_FILES), ("libs.ref", pdk.REF_FILES)):
        for f in files:
            if f"{part}/{f}" == leave_out:
                continue
            dest = root / name / part / f
            dest.parent.mkdir(parents=True, exist_ok=True)
            dest.symlink_to(real / part / f)
    return root


KIT_FILES = [f"libs.tech/{f}" for f in pdk.TECH_FILES] + [f"libs.ref/{f}" for f in pdk.REF_FILES]


def test_the_kit_check_passes_the_real_kit_and_a_kit_with_every_file(tmp_path, monkeypatch):
    assert pdk.require() == Path(os.environ["PDK_ROOT"]) / pdk.KIT
    monkeypatch.setenv("PDK_ROOT", str(_farm(tmp_path)))
    monkeypatch.delenv("PDK", raising=False)
    assert pdk.require() == tmp_path / pdk.KIT


@pytest.mark.parametrize("missing", KIT_FILES)
def test_the_kit_check_names_the_one_missing_file(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PDK_ROOT", str(_farm(tmp_path, leave_out=missing)))
    monkeypatch.setenv("PDK", pdk.KIT)
    with pytest.raises(pdk.PdkError, match=re.escape(f"has no {missing}") + "$"):
        pdk.require()


def test_the_kit_check_counts_the_other_missing_files(tmp_path, monkeypatch):
    (tmp_path / pdk.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", pdk.KIT)
    with pytest.raises(pdk.PdkError, match=f"has no {re.escape(KIT_FILES[0])} and {len(KIT_FILES) - 1} more"):
        pdk.require()


@pytest.mark.parametrize("kind", ["unset", "empty", "nowhere", "a_file", "no_kit", "nokit", "nokit_there",
                                  "empty_name"])
def test_the_kit_check_names_what_is_wrong(tmp_path, monkeypatch, kind):
    real = os.environ["PDK_ROOT"]
    (tmp_path / "a_file").write_text("")
    (tmp_path / "nokit").mkdir()
    root, name, words = {
        "unset": (None, pdk.KIT, "the kit root is not set"),
        "empty": ("", pdk.KIT, "the kit root is not set"),
        "nowhere": (str(tmp_path / "nowhere"), pdk.KIT, "is not a folder"),
        "a_file": (str(tmp_path / "a_file"), pdk.KIT, "is not a folder"),
        "no_kit": (str(tmp_path), pdk.KIT, f"no kit {pdk.KIT} under the kit root {tmp_path}"),
        "nokit": (real, "nokit", f"no kit nokit under the kit root {real}"),
        "nokit_there": (str(tmp_path), "nokit", f"the kit nokit under {tmp_path} is not {pdk.KIT}"),
        "empty_name": (real, "", "PDK is set but empty"),
    }[kind]
    monkeypatch.delenv("PDK_ROOT") if root is None else monkeypatch.setenv("PDK_ROOT", root)
    monkeypatch.setenv("PDK", name)
    with pytest.raises(pdk.PdkError, match=re.escape(words)):
        pdk.require()


@pytest.mark.parametrize("missing", ["libs.tech/" + pdk.MAGIC_TECH, "libs.ref/" + pdk.KIT_GDS])
def test_a_kit_without_a_file_costs_one_line_and_no_file(tmp_path, missing):
    (tmp_path / "run").mkdir()
    p = _run(KIT_RUNS["cell"], tmp_path / "run", _env(PDK=pdk.KIT, PDK_ROOT=str(_farm(tmp_path / "k", missing))))
    assert p.returncode == 2 and p.stderr.strip().splitlines() == [
        f"evtrit: error: the kit {pdk.KIT} under {tmp_path / 'k'} has no {missing}"], p.stderr
    assert _left(tmp_path / "run") == []


def test_a_kit_file_that_reads_wrong_costs_one_line_and_no_file(tmp_path):
    """Every file there, but the layer properties hold no layer: the cell is drawn before its
    output folder is made, so the kit's error leaves nothing."""
    root = _farm(tmp_path / "k", leave_out="libs.tech/" + pdk.KLAYOUT_LYP)
    (root / pdk.KIT / "libs.tech" / pdk.KLAYOUT_LYP).write_text("<layer-properties/>\n")
    (tmp_path / "run").mkdir()
    p = _run(KIT_RUNS["cell"], tmp_path / "run", _env(PDK=pdk.KIT, PDK_ROOT=str(root)))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "no layer entries" in p.stderr
    assert _left(tmp_path / "run") == []


def test_a_structure_stopped_before_its_gds_reports_its_error(tmp_path, capsys):
    rec = {"name": "ro_x_5", "kind": "ro", "ok": False, "error": "ToolError: magic is not on PATH"}
    assert structures._finish(rec, tmp_path) == 1
    out = capsys.readouterr().out
    assert f"report {tmp_path / 'ro_x_5' / 'ro_x_5.md'}" in out and "magic is not on PATH" in out
