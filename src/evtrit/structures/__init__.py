"""Test structures and the shuttle macro.

=================  =============================================================================
module             what
=================  =============================================================================
designs.py         the structures as netlists of our cells with a row plan (rings, chains, array)
core.py            placement (rows, taps, fill, power straps), routing (router.ChannelRouter),
                   the LVS netlist written from the description, LEF, GDS
sim.py             the benches on the extracted netlist of a whole structure
run.py             one structure end to end: build, DRC, LVS, PEX, benches, report
macro.py           the default macro, its composition, its sign-off (``verify``), the floorplan
sheet.py           the bring-up sheet (Markdown, CSV) and the array's golden vectors
=================  =============================================================================

The command line (cli.py) dispatches ``evtrit ro / chain / array / macro / sheet`` to the cli_*
functions below; ``python -m evtrit.structures verify`` is the macro's sign-off (make verify).
"""
from __future__ import annotations

import json
import os
from pathlib import Path

MACRO_DIR = Path(os.environ.get("EVTRIT_MACRO", "build/macro"))


class RecordError(ValueError):
    """A record of `evtrit macro` or of one structure that cannot be used: the file and what is
    wrong with it."""


def load_record(path: Path) -> dict:
    """A JSON record (macro.json, a structure's result.json), or RecordError naming the file."""
    try:
        rec = json.loads(Path(path).read_bytes())
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except OSError as e:
        raise RecordError(f"{path}: cannot be read ({e.strerror or e})") from None
    except json.JSONDecodeError as e:
        raise RecordError(f"{path}: not JSON (line {e.lineno})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not JSON (not UTF-8 text)") from None
    if not isinstance(rec, dict):
        raise RecordError(f"{path}: not a record (a JSON {type(rec).__name__}, not an object)")
    return rec


def _jobs() -> int:
    return int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2))


def _out(a) -> Path:
    """The command's output directory, made; one line and exit code 2 if it cannot be written."""
    from ..cli import _writable_dir
    return _writable_dir(a.out)


def _readout(out: Path) -> dict | None:
    """The pad driver's extracted edges and bandwidth (run once per output directory)."""
    from . import run
    d = run.readout_design()
    f = Path(out).resolve() / d.name / "result.json"
    rec = load_record(f) if f.exists() else run.run(d, out)
    return rec.get("sim", {}).get("corners")


def _finish(rec: dict, out: Path) -> int:
    """The structure's verdict and figures on stdout; its report is out/NAME/NAME.md (run.run
    writes it also for a structure that stopped before its GDS)."""
    from .run import _f
    print(f"{rec['name']}: {'ok' if rec.get('ok') else 'FAIL'}; report {Path(out).resolve() / rec['name'] / (rec['name'] + '.md')}")
    if "error" in rec:
        print(f"  {rec['error']}")
        return 1
    print(f"  DRC Magic {rec['drc_magic']['count']}, KLayout {rec['drc_klayout']['count']}; {rec['lvs']['summary']}")
    for c in rec.get("sim", {}).get("corners", {}).values():
        if rec["kind"] == "ro":
            print(f"  {c['corner']}: ring {_f(c['f_MHz'], '{:.1f}')} MHz, swing {_f(c['swing_V'], '{:.3f}')} V, "
                  f"I(VDD) {_f(c['idd_uA'], '{:.1f}')} uA, OUT {_f(c['f_out_MHz'], '{:.4g}')} MHz "
                  f"(/{2 ** rec['meta']['dividers']}), dividers "
                  + " ".join(_f(x["f_MHz"], "{:.4g}") for x in c["divided"])
                  + f" MHz: {'ok' if c['divider_ok'] and c['out_ok'] else 'NOT ok'}")
        elif rec["kind"] == "chain":
            print(f"  {c['corner']}: per tap {_f(c['tap_delay_ps'], '{:.1f}')} ps, per stage "
                  f"{_f(c['stage_delay_ps'], '{:.1f}')} ps, tap to tap at the pins {_f(c['pin_tap_delay_ps'], '{:.1f}')} ps")
        elif rec["kind"] == "array":
            print(f"  {c['corner']}: {sum(v['ok'] for v in c['vectors'])}/{len(c['vectors'])} outputs as the model; "
                  f"select delay {_f(c['select'].get('delay_ns'), '{:.1f}')} ns")
    return 0 if rec.get("ok") else 1


def cli_ro(a) -> int:
    from . import designs, run
    d = designs.ring(a.cell, a.stages)
    out = _out(a)
    rec = run.run(d, out, readout=_readout(out))
    return _finish(rec, out)


def cli_chain(a) -> int:
    from . import designs, run
    d = designs.chain(a.cell, a.taps)
    out = _out(a)
    return _finish(run.run(d, out), out)


def cli_array(a) -> int:
    from . import designs, macro, run
    cell = a.cell or ("sti_subrail" if macro.have("sti_subrail") else "inv_x1")
    d = designs.array(a.rows, a.cols, cell)
    out = _out(a)
    return _finish(run.run(d, out), out)


def cli_macro(a) -> int:
    from . import macro
    res = macro.build_macro(_out(a), _jobs(), reuse=a.reuse)
    if "macro" in res:
        m = res["macro"]
        print(f"macro: {m['gds']} ({m['size_um'][0]:.2f} x {m['size_um'][1]:.2f} um), {m['cdl']}, {m['lef']}, "
              f"floorplan {m.get('png')}")
    else:
        print(f"macro: not composed: {res.get('macro_error')}")
    for p in res["pending"]:
        print(f"pending: {p['structure']} ({p.get('why', 'not in the library yet')})")
    bad = [r["name"] for r in res["structures"] if not r.get("ok")]
    print(f"{len(res['structures']) - len(bad)}/{len(res['structures'])} structures pass DRC, LVS and their "
          f"benches ({res['times']})" + (f"; FAILED: {' '.join(bad)}" if bad else ""))
    print("next: make verify (Magic DRC, KLayout deck and LVS of the whole macro)")
    return 0 if res["ok"] else 1


def cli_sheet(a) -> int:
    """The sheet from the records of `evtrit macro` in MACRO_DIR (never starts the macro build)."""
    from ..geom import write_texts
    from . import sheet
    texts = sheet.texts(MACRO_DIR)
    out = _out(a)
    for f in write_texts({out / n: t for n, t in texts.items()}):
        print(f)
    return 0
