"""Status tables from check records: the console summary, build/status.json and the committed
reports/status.md."""
from __future__ import annotations

import json
import platform
import time
from pathlib import Path

from .geom import write_text


def _mark(ok: bool | None) -> str:
    return "-" if ok is None else ("pass" if ok else "FAIL")


def row(r: dict) -> dict:
    sim = r.get("sim", {})
    return {
        "cell": r["cell"],
        "family": r.get("family", ""),
        "area": r.get("area_um2"),
        "magic": None if "drc_magic" not in r else r["drc_magic"]["count"] == 0,
        "klayout": None if "drc_klayout" not in r else r["drc_klayout"]["count"] == 0,
        "lvs": None if "lvs" not in r else r["lvs"]["clean"],
        "tt": sim.get("tt_025C_1v80", {}).get("ok"),
        "ss": sim.get("ss_100C_1v60", {}).get("ok"),
        "ok": r.get("ok", False),
    }


def table(recs: list[dict]) -> str:
    lines = [f"{'cell':14} {'family':11} {'area um2':>9}  {'DRC magic':9} {'DRC klayout':11} {'LVS':5} "
             f"{'PEX tt':6} {'PEX ss':6}"]
    for r in recs:
        x = row(r)
        area = f"{x['area']:.2f}" if x["area"] else "-"
        lines.append(f"{x['cell']:14} {x['family']:11} {area:>9}  {_mark(x['magic']):9} {_mark(x['klayout']):11} "
                     f"{_mark(x['lvs']):5} {_mark(x['tt']):6} {_mark(x['ss']):6}")
    return "\n".join(lines)


def markdown(recs: list[dict], wall: float) -> str:
    head = ("| cell | family | area (um2) | DRC Magic | DRC KLayout | LVS | PEX sim tt | PEX sim ss |\n"
            "|---|---|---:|---|---|---|---|---|\n")
    body = ""
    for r in recs:
        x = row(r)
        area = f"{x['area']:.2f}" if x["area"] else "-"
        body += (f"| {x['cell']} | {x['family']} | {area} | {_mark(x['magic'])} | {_mark(x['klayout'])} | "
                 f"{_mark(x['lvs'])} | {_mark(x['tt'])} | {_mark(x['ss'])} |\n")
    return head + body


def write_status(recs: list[dict], wall: float, build: Path) -> None:
    build.mkdir(parents=True, exist_ok=True)
    write_text(build / "status.json", json.dumps(recs, indent=1, sort_keys=True))
    md = (f"# Cell status\n\nLast run: {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, "
          f"{len(recs)} cells, wall time {wall:.0f} s on {_cpus()} cores ({platform.machine()}).\n"
          "DRC: each cell between tap cells (VDD, VSS and VMID-well taps). PEX sim: the Magic-extracted "
          "netlist with R and C, at tt_025C_1v80 and ss_100C_1v60 (kit models, combined library).\n\n"
          + markdown(recs, wall))
    write_text(build / "status.md", md)


def _cpus() -> int:
    import os
    return os.cpu_count() or 0


BEGIN, END = "<!-- cells:begin -->", "<!-- cells:end -->"
KBEGIN, KEND = "<!-- kit:begin -->", "<!-- kit:end -->"
SBEGIN, SEND = "<!-- sim:begin -->", "<!-- sim:end -->"
SIM_ORDER = ("sti", "sti_subrail", "nti", "pti", "ls_lo2full", "ls_hi2full", "ls_dcvs", "tclamp0")


def sim_table(sims: dict[str, dict]) -> str:
    """The ternary cells' evtrit sim results (reports/sim/<cell>.sim.json), tt / ss per cell."""
    L = ["| cell | marks tt / ss | worst noise margin % VDD, tt / ss | state 0 vs VMID mV, tt / ss | "
         "static power nW at tt, T / 0 / +1 (VDD + VMID) | slowest arc at 15 fF ps, tt / ss | "
         "1 -> T mid-band ps, tt |", "|---|---|---|---|---|---|---|"]

    def both(f):
        return " / ".join(f(c[k]) for k in ("tt_025C_1v80", "ss_100C_1v60"))

    for name in [n for n in SIM_ORDER if n in sims] + sorted(set(sims) - set(SIM_ORDER)):
        c = sims[name]
        if not all(k in c for k in ("tt_025C_1v80", "ss_100C_1v60")):
            continue
        v = lambda r: r["values"]  # noqa: E731

        def nm(r):
            fr = (v(r).get("dc") or {}).get("nm_frac") or {}
            return f"{min(fr.values()) * 100:.2f}" if fr else "-"

        def s0(r):
            x = v(r).get("state0_mV")
            return "-" if x is None else f"{x:.2f}"

        def slow(r):
            arcs = [a["tpd_ps"] for a in (v(r).get("timing") or {}).get("arcs", []) if a.get("tpd_ps") is not None]
            return f"{max(arcs):.0f}" if arcs else "-"
        tt = c["tt_025C_1v80"]
        pw = v(tt).get("power_W") or {}
        power = " / ".join(f"{abs(pw[k]) * 1e9:.2f}" if k in pw else "-" for k in ("sT", "s0", "s1"))
        mb = [a["midband_ps"] for a in (v(tt).get("timing") or {}).get("arcs", [])
              if a.get("in") == "T->+1" and a.get("midband_ps") is not None]
        L.append(f"| {name} | {both(lambda r: 'pass' if r['ok'] else 'FAIL')} | {both(nm)} | {both(s0)} | {power} | "
                 f"{both(slow)} | {mb[0]:.1f} |" if mb else
                 f"| {name} | {both(lambda r: 'pass' if r['ok'] else 'FAIL')} | {both(nm)} | {both(s0)} | {power} | "
                 f"{both(slow)} | - |")
    L.append("")
    from .bench.ternary import PAPER
    L.append(f"Paper (PEX, tt) for the sub-rail STI: {PAPER['midband_ps']} ps mid-band crossing, "
             f"{PAPER['p0_nW']} nW state-0 power (reported, not gated).")
    return "\n".join(L) + "\n"


def readme_table(landing: dict, recs: dict[str, dict]) -> str:
    """The cell table of README.md from the last landing check (build/landing/summary.json)
    and the cell records (build/status.json)."""
    head = ["cell", "family", "sites", "area um2"] + landing["head"][1:]
    L = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in landing["rows"]:
        r = recs.get(row[0], {})
        area = f"{r['area_um2']:.2f}" if r.get("area_um2") else "-"
        lvs = row[3]
        if r.get("pex", {}).get("devices") == 0 and lvs == "pass":
            lvs = "pass (pins; no devices)"
        cols = [row[0], r.get("family", ""), str(r.get("sites", "-")), area] + row[1:3] + [lvs] + row[4:]
        L.append("| " + " | ".join(cols) + " |")
    st = landing["stages"]
    L.append("")
    L.append(f"Last landing check: {landing['date']}, {'PASS' if landing['ok'] else 'FAIL'}, "
             f"{landing['wall_s'] / 60:.1f} min wall with {landing['jobs']} jobs on {landing['cores']} cores "
             f"(stages: " + ", ".join(f"{k} {v['seconds']} s" for k, v in st.items()) + "; unit and ring run beside the "
             f"others); damaged cases caught {landing['damaged']['caught']}/{landing['damaged']['total']}; "
             f"unit tests {landing['unit'][0]}/{landing['unit'][1]}.")
    rings = landing.get("rings") or {}
    if rings:
        L.append("")
        L.append("Rings of the landing check (5 stages, extracted, pad load): " + "; ".join(
            f"{cell} " + ", ".join(f"{k.split('_')[0]} {v['f_MHz']:.2f} MHz {v['vmin']:.2f}..{v['vmax']:.2f} V"
                                   + ("" if v.get("rail_to_rail") else " (not rail to rail)")
                                   + (f" (OUT {v['f_out_MHz']:.4g} MHz" if v.get("f_out_MHz") else " (OUT not measured")
                                   + (", every divider and OUT within 5 %)" if v.get("divider_ok") and v.get("out_ok")
                                      else ", dividers or OUT off)")
                                   if v.get("f_MHz") else f"{k.split('_')[0]} no oscillation"
                                   for k, v in corners.items())
            for cell, corners in rings.items()) + ".")
    return "\n".join(L) + "\n"


def kit_table(cmp: dict) -> str:
    """Our cells beside sky130_fd_sc_hd from build/compare/compare.json (tt corner)."""
    corner = cmp["corners"][0]
    L = [f"| ours | kit (sky130_fd_sc_hd__) | area um2 ours / kit | FO4 delay rise / fall ps, ours (kit) | "
         f"15 fF delay rise / fall ps, ours (kit) | energy per transition at 15 fF fJ, ours (kit) | "
         f"leakage pW, ours (kit) |", "|---|---|---|---|---|---|---|"]

    def ps(x):
        return "-" if x is None else f"{x * 1e12:.0f}"

    for name in cmp["pairs"]:
        r = cmp["results"].get(f"{name}@{corner}")
        if not r:
            continue
        o, k = r["ours"], r["kit"]
        fo4 = (f"{ps(o.get('tp_rise_fo4'))} / {ps(o.get('tp_fall_fo4'))} ({ps(k.get('tp_rise_fo4'))} / "
               f"{ps(k.get('tp_fall_fo4'))})") if "tp_rise_fo4" in o else "- (15 fF only)"
        f15 = f"{ps(o.get('tp_rise_15f'))} / {ps(o.get('tp_fall_15f'))} ({ps(k.get('tp_rise_15f'))} / {ps(k.get('tp_fall_15f'))})"
        e = (lambda x: "-" if x is None else f"{x * 1e15:.1f}")
        lk = (lambda x: "-" if x is None else f"{x * 1e12:.1f}")
        L.append(f"| {name} | {r['kit_cell'].replace('sky130_fd_sc_hd__', '')} | {o['area_um2']:.2f} / {k['area_um2']:.2f} | "
                 f"{fo4} | {f15} | {e(o.get('e_15f'))} ({e(k.get('e_15f'))}) | {lk(o.get('leak_W'))} ({lk(k.get('leak_W'))}) |")
    L.append("")
    L.append(f"Corner {corner}; bench and method in `reports/compare.md` (both sides extracted by the same "
             "Magic flow, one ngspice session per pair). `-`: the edge did not complete in the window.")
    return "\n".join(L) + "\n"


def _splice(text: str, begin: str, end: str, body: str) -> str:
    a, b = text.index(begin) + len(begin), text.index(end)
    return text[:a] + "\n" + body + text[b:]


NBEGIN, NEND = "<!-- not-yet-met:begin -->", "<!-- not-yet-met:end -->"
LBEGIN, LEND = "<!-- libcheck:begin -->", "<!-- libcheck:end -->"


def libcheck_text(path: Path) -> str:
    """reports/libcheck.md (the independent Liberty checker's last result) without its title."""
    if not path.exists():
        return "(reports/libcheck.md is missing: run `make libcheck`)\n"
    lines = path.read_text().splitlines()
    return "\n".join(ln for ln in lines if not ln.startswith("# ")).strip() + "\n"


def not_yet_met_table(path: Path) -> str:
    """The table of reports/not-yet-met.md (the one list of figures not yet met)."""
    rows = [ln for ln in path.read_text().splitlines() if ln.startswith("|")] if path.exists() else []
    return "\n".join(rows) + "\n" if rows else "(reports/not-yet-met.md is missing)\n"


def committed_sims(root: Path) -> dict[str, dict]:
    """The committed results of `evtrit sim` (reports/sim/<cell>.sim.json)."""
    return {f.name.split(".")[0]: json.loads(f.read_text()) for f in sorted((root / "reports" / "sim").glob("*.sim.json"))}


def splice_reports(text: str, root: Path, sims: dict | None = None) -> str:
    """README's blocks that come from committed reports: the not-yet-met list, the Liberty
    checker's last result and the ternary table (reports/sim)."""
    if NBEGIN in text:
        text = _splice(text, NBEGIN, NEND, not_yet_met_table(root / "reports" / "not-yet-met.md"))
    if LBEGIN in text:
        text = _splice(text, LBEGIN, LEND, libcheck_text(root / "reports" / "libcheck.md"))
    if sims and SBEGIN in text:
        text = _splice(text, SBEGIN, SEND, sim_table(sims))
    return text


def update_readme(readme: Path, landing: dict, recs: dict[str, dict], cmp: dict | None,
                  sims: dict | None = None) -> None:
    text = _splice(readme.read_text(), BEGIN, END, readme_table(landing, recs))
    text = splice_reports(text, readme.parent, sims)
    if cmp is not None and KBEGIN in text:
        text = _splice(text, KBEGIN, KEND, kit_table(cmp))
    write_text(readme, text)
