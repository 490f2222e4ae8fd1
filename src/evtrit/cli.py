"""The evtrit command line."""
from __future__ import annotations

import argparse
import json
import os
import sys
import tempfile
import time
from pathlib import Path

from . import pdk


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):  # one line on stderr, exit code 2
        raise UsageError(message)


def _writable_dir(p: str) -> Path:
    d = Path(p)
    try:
        d.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=d):
            pass
    except OSError as e:
        raise UsageError(f"output directory {p} is not writable ({e.strerror or e})")
    return d


def cmd_list(a) -> int:
    from . import cells, flow
    status = {}
    if Path(a.status).exists():
        status = {r["cell"]: r for r in json.loads(Path(a.status).read_text())}
    print(f"{'cell':14} {'family':11} {'sites':>5}  status")
    for c in cells.all_cells():
        r = status.get(c.name)
        st = "not checked yet (make test)" if r is None else ("pass" if r.get("ok") else "FAIL")
        b = c.build()
        print(f"{c.name:14} {c.family:11} {b.spec.sites:5d}  {st}")
    return 0


def cmd_cell(a) -> int:
    from . import cells, flow
    try:
        cells.get(a.name)
    except KeyError as e:
        raise UsageError(str(e.args[0]))
    files = flow.view_texts(a.name)   # drawn before the output folder is made
    for p in flow.write_views(files, _writable_dir(a.out)):
        print(p)
    return 0


def cmd_check(a) -> int:
    from . import cells, flow, report
    names = a.cells or [c.name for c in cells.all_cells()]
    for n in names:
        try:
            cells.get(n)
        except KeyError as e:
            raise UsageError(str(e.args[0]))
    t0 = time.time()
    recs = flow.run_checks(names, a.jobs, Path(a.build))
    wall = time.time() - t0
    report.write_status(recs, wall, Path(a.build))
    print(report.table(recs))
    bad = [r["cell"] for r in recs if not r.get("ok")]
    print(f"{len(recs) - len(bad)}/{len(recs)} cells pass all checks; wall time {wall:.0f} s")
    if bad:
        print("FAILED: " + " ".join(bad))
    return 1 if bad else 0


def cmd_sim(a) -> int:
    """One ngspice session per corner on the extracted netlist: DC window, arcs, power."""
    from . import cells, flow
    from .bench import ternary
    from .geom import write_text
    from .verify import spice
    try:
        c = cells.get(a.name)
    except KeyError as e:
        raise UsageError(str(e.args[0]))
    try:
        corners = [spice.corner(k) for k in a.corners.split(",") if k]
    except KeyError as e:
        raise UsageError(str(e.args[0]))
    if not corners:
        raise UsageError("no corner given")
    out = _writable_dir(a.out)
    wd = Path(a.build) / "sim" / a.name
    print(f"[sim] building and extracting {a.name} ...", flush=True)
    _, ex = flow.extracted(a.name, wd)
    print(f"[sim] extracted: {ex.n_dev} devices, {ex.n_res} R, {ex.n_cap} C", flush=True)
    res = {}
    for cor in corners:
        t0 = time.time()
        print(f"[sim] {cor.name}: DC window, timing arcs, static power ...", flush=True)
        res[cor.name] = ternary.check(c, ex, cor, wd / cor.lib, full=True)
        print(f"[sim] {cor.name}: {'pass' if res[cor.name].ok else 'FAIL'} ({time.time() - t0:.0f} s): "
              f"{res[cor.name].detail}", flush=True)
    bench = (f"Bench: Magic-extracted netlist of {a.name} with R and C ({ex.n_res} R, {ex.n_cap} C), "
             "ngspice, kit combined models; corners " + ", ".join(
                 f"{k.name} ({k.lib}, {k.temp:g} C, VDD {k.vdd:g} V, VMID {k.vmid:g} V)" for k in corners) + ".")
    write_text(out / f"{a.name}.sim.md", ternary.report(c, res, bench))
    write_text(out / f"{a.name}.sim.json", json.dumps(
        {k: {"ok": r.ok, "detail": r.detail, "values": _plain(r.values)} for k, r in res.items()}, indent=1))
    print(out / f"{a.name}.sim.md")
    return 0 if all(r.ok for r in res.values()) else 1


def _plain(x):
    """JSON-able copy: containers recursively, numbers as floats, anything else (a curve object)
    as its string."""
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if isinstance(x, (str, bool, int)) or x is None:
        return x
    try:
        return float(x)
    except (TypeError, ValueError):
        return str(x)


def cmd_library(a) -> int:
    """Library views into lib/: LEF (SITE + every MACRO) and the blackbox Verilog stubs."""
    from .geom import write_text
    from .views import lef, verilog
    out = _writable_dir(a.out)
    write_text(out / "evtrit.lef", lef.library_lef())
    write_text(out / "evtrit_blackbox.v", verilog.library_stubs())
    print(out / "evtrit.lef")
    print(out / "evtrit_blackbox.v")
    return 0


def cmd_readme(a) -> int:
    """Refresh README.md's tables from the last landing check (build/landing/summary.json, the
    cell records build/status.json) and the kit comparison (build/compare/compare.json)."""
    from . import report
    b = Path(a.build)
    land = b / "landing" / "summary.json"
    if not land.exists():
        raise UsageError(f"no {land}: run make test first")
    recs = {r["cell"]: r for r in json.loads((b / "status.json").read_text())}
    cmpf = b / "compare" / "compare.json"
    cmp = json.loads(cmpf.read_text()) if cmpf.exists() else None
    report.update_readme(Path("README.md"), json.loads(land.read_text()), recs, cmp, report.committed_sims(Path(".")))
    print("README.md tables updated")
    return 0


def cmd_docs(a) -> int:
    """Write docs/<name>.md from docs/src/<name>.md, every figure filled in from the repository
    (evtrit.docs); with --check, list what is stale or wrong instead and exit 1 if anything is."""
    from . import docs
    if a.check:
        bad = docs.problems()
        for line in bad:
            print(line)
        print(f"docs: {len(bad)} problem(s)" if bad else "docs: every document is what `evtrit docs` writes")
        return 1 if bad else 0
    try:
        for p in docs.write():
            print(p.relative_to(docs.REPO))
    except docs.DocError as e:
        raise UsageError(str(e))
    return 0


def cmd_abut(a) -> int:
    from . import abut, cells
    from .geom import write_text
    names = [c.name for c in cells.all_cells()]
    print(f"abutment array of {len(names)} cells ...", flush=True)
    t0 = time.time()
    r = abut.check(names, Path(a.build) / "abut")
    write_text(Path(a.build) / "abut" / "result.json", json.dumps(r, indent=1))
    print(f"abutment array: {r['instances']} instances in {r['rows']} rows (alternate rows flipped), "
          f"tap groups every {r['tap_policy']['pitch_sites']} sites (runs of at most "
          f"{r['tap_policy']['max_run_sites']} sites); {r['pairs_placeable']} placeable ordered pairs, "
          f"missing {len(r['missing_pairs'])}, unplaceable {len(r['unplaceable_pairs'])}; "
          f"Magic DRC {r['drc_magic']['count']}, KLayout DRC {r['drc_klayout']['count']}; "
          f"{r['lvs']['summary']} ({time.time() - t0:.0f} s)")
    for a, b, why in r["unplaceable_pairs"]:
        print(f"  unplaceable: {a} | {b}: {why}")
    if not r["ok"]:
        print(f"FAILED: missing {r['missing_pairs']}, Magic {r['drc_magic']['rules']}, "
              f"KLayout {r['drc_klayout']['rules']}, {r['lvs']['summary']}")
    return 0 if r["ok"] else 1


def _structure(kind: str, a) -> int:
    try:
        from . import structures
    except ImportError as e:
        raise UsageError(f"{kind}: structures are not available ({e})")
    fn = getattr(structures, f"cli_{kind}", None)
    if fn is None:
        raise UsageError(f"{kind}: not implemented yet")
    try:
        return fn(a)
    except (KeyError, ValueError) as e:
        raise UsageError(f"{kind}: {e.args[0] if e.args else e}")


def parser() -> Parser:
    """Every command; kit=True on those that read the kit (checked before they write anything)."""
    p = Parser(prog="evtrit", description="SKY130A binary and balanced-ternary standard cells")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    s = sub.add_parser("list", help="every cell with its family and status")
    s.add_argument("--status", default="build/status.json")
    s.set_defaults(fn=cmd_list)
    s = sub.add_parser("cell", help="write one cell's views: GDS, CDL, LEF, Verilog, Liberty")
    s.add_argument("name")
    s.add_argument("--out", required=True)
    s.set_defaults(fn=cmd_cell, kit=True)
    s = sub.add_parser("check", help="build and verify cells (DRC, LVS, extracted simulation)")
    s.add_argument("cells", nargs="*")
    s.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2)))
    s.add_argument("--build", default="build")
    s.set_defaults(fn=cmd_check, kit=True)
    s = sub.add_parser("sim", help="ternary bench on the extracted netlist: DC window, arcs, power")
    s.add_argument("name")
    s.add_argument("--corners", default="tt,ss")
    s.add_argument("--out", default="build/sim")
    s.add_argument("--build", default="build")
    s.set_defaults(fn=cmd_sim, kit=True)
    s = sub.add_parser("library", help="write the library LEF and Verilog stubs (lib/)")
    s.add_argument("--out", default="lib")
    s.set_defaults(fn=cmd_library)
    s = sub.add_parser("liberty", help="characterize cells into Liberty files (lib/); python -m evtrit.libcheck checks them",
                       add_help=False)
    s.set_defaults(fn=None, passthrough="liberty", kit=True)
    s = sub.add_parser("compare", help="our binary cells beside the nearest sky130_fd_sc_hd cells (reports/compare.md)",
                       add_help=False)
    s.set_defaults(fn=None, passthrough="compare", kit=True)
    s = sub.add_parser("readme", help="refresh README.md's cell table from the last run")
    s.add_argument("--build", default="build")
    s.set_defaults(fn=cmd_readme)
    s = sub.add_parser("docs", help="write docs/ from docs/src/, every figure filled in from the repository")
    s.add_argument("--check", action="store_true", help="list stale documents and bad paths instead")
    s.set_defaults(fn=cmd_docs)
    s = sub.add_parser("abut", help="abutment array of every cell, both DRC decks")
    s.add_argument("--build", default="build")
    s.set_defaults(fn=cmd_abut, kit=True)
    # test structures and the macro (src/evtrit/structures/ implements these)
    s = sub.add_parser("ro", help="enabled ring oscillator of N stages of CELL with its readout")
    s.add_argument("--cell", required=True)
    s.add_argument("--stages", type=int, required=True)
    s.add_argument("--out", default="build/structures")
    s.set_defaults(fn=lambda a: _structure("ro", a), kit=True)
    s = sub.add_parser("chain", help="delay chain of CELL with N taps brought out through buffers")
    s.add_argument("--cell", required=True)
    s.add_argument("--taps", type=int, required=True)
    s.add_argument("--out", default="build/structures")
    s.set_defaults(fn=lambda a: _structure("chain", a), kit=True)
    s = sub.add_parser("array", help="addressable array of cells with decoders and an output line")
    s.add_argument("--rows", type=int, required=True)
    s.add_argument("--cols", type=int, required=True)
    s.add_argument("--cell", default=None)
    s.add_argument("--out", default="build/structures")
    s.set_defaults(fn=lambda a: _structure("array", a), kit=True)
    s = sub.add_parser("macro", help="compose the default shuttle macro (then `make verify`)")
    s.add_argument("--out", default="build/macro")
    s.add_argument("--reuse", action="store_true",
                   help="keep a structure's passing record from an earlier run in --out when its GDS is the same bytes and its benches the same code")
    s.set_defaults(fn=lambda a: _structure("macro", a), kit=True)
    s = sub.add_parser("sheet", help="the bring-up sheet (Markdown and CSV) from extracted simulations")
    s.add_argument("--out", default="reports")
    s.set_defaults(fn=lambda a: _structure("sheet", a))
    return p


def main(argv=None) -> int:
    p = parser()
    try:
        argv = list(sys.argv[1:] if argv is None else argv)
        if argv and argv[0] in ("liberty", "compare"):   # their own parsers take the rest
            if argv[0] == "liberty":
                from .charlib import run
                return run.main(argv[1:])
            from .bench import compare
            return compare.main(argv[1:])
        a = p.parse_args(argv)
        if getattr(a, "kit", False):
            pdk.require()       # before the command makes a folder or writes a file
        return a.fn(a)
    except (UsageError, pdk.PdkError) as e:
        print(f"evtrit: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    # run as evtrit.cli, so that the modules the commands import (`from ..cli import ...`) raise
    # the UsageError this main() catches, not a second copy's
    from evtrit.cli import main as cli_main
    sys.exit(cli_main())
