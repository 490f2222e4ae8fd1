"""One structure end to end: build (place and route), views (GDS, netlist, LEF), DRC (Magic
full, the kit's KLayout deck), LVS (netgen, extracted layout against the netlist written from
the description), Magic extraction with R and C, the structure's bench at every corner, and a
short Markdown report. Returns (and writes) a JSON-able record."""
from __future__ import annotations

import json
import time
import traceback
from pathlib import Path

from ..geom import write_text
from . import core, sim
from .core import PAD_LOAD_PF, SUPPLIES, Design

CORNERS = ("tt", "ss")


def verify(gds: Path, top: str, cdl: Path, workdir: Path, threads: int = 1,
           ports: dict[str, list[str]] | None = None) -> dict:
    """DRC with both decks and LVS of a GDS against its netlist; a JSON-able record. ``ports``:
    the declared port order of the top and of its subcircuits that are not library cells."""
    from ..verify import extract, klayout_drc, lvs, magic_drc
    workdir = Path(workdir)
    rec: dict = {"times": {}}
    t = time.time()
    md = magic_drc.drc(gds, top, workdir / "drc_magic")
    rec["drc_magic"] = {"count": md.count, "rules": md.by_rule}
    rec["times"]["drc_magic"] = round(time.time() - t, 1)
    t = time.time()
    kd = klayout_drc.drc(gds, top, workdir / "drc_klayout", threads=threads)
    rec["drc_klayout"] = {"count": kd.count, "rules": kd.by_rule}
    rec["times"]["drc_klayout"] = round(time.time() - t, 1)
    t = time.time()
    ex = extract.extract(gds, top, workdir / "lvs_ext", parasitics=False)
    lv = lvs.lvs(ex.lvs_spice, top, cdl, top, workdir / "lvs", ports=ports)
    rec["lvs"] = {"clean": lv.clean, "summary": lv.summary()}
    rec["times"]["lvs"] = round(time.time() - t, 1)
    rec["ok"] = md.clean and kd.clean and lv.clean
    return rec


def readout_design() -> Design:
    from .designs import PAD_DRIVER
    insts = [core.Inst("rd", "inv_x1", {"A": "IN", "Y": "x0"}),
             core.Inst("pd1", PAD_DRIVER[0], {"A": "x0", "Y": "x1"}),
             core.Inst("pd2", PAD_DRIVER[1], {"A": "x1", "Y": "OUT"})]
    return Design("readout_pad_driver", "readout", insts, [["rd", "pd1", "pd2"]],
                  {"IN": "input", "OUT": "output"})


def simulate(d: Design, gds: Path, workdir: Path, corners=CORNERS) -> dict:
    from ..verify import extract, spice
    t = time.time()
    # supply nets without R: the bench drives them ideally at the pins, and over a 250 um wide
    # structure their resistor networks are 95 % of all resistors (and of the simulation time)
    ex = extract.extract(gds, d.name, Path(workdir) / "pex", no_resistance=SUPPLIES)
    out = {"pex": {"R": ex.n_res, "C": ex.n_cap, "devices": ex.n_dev}, "corners": {}, "times": {}}
    out["times"]["pex"] = round(time.time() - t, 1)
    for k in corners:
        cor = spice.corner(k)
        t = time.time()
        fn = {"ro": sim.ring, "chain": sim.chain, "array": sim.array}.get(d.kind)
        if d.kind == "readout":
            out["corners"][cor.name] = sim.readout(ex, cor, Path(workdir) / "sim")
        else:
            out["corners"][cor.name] = fn(d, ex, cor, Path(workdir) / "sim")
        out["times"][f"sim_{k}"] = round(time.time() - t, 1)
    return out


def bench_source() -> str:
    """A digest of the code a structure's record depends on besides its GDS: extraction, LVS,
    DRC wrappers and the benches (for ``evtrit macro --reuse``)."""
    import hashlib
    from .. import verify
    h = hashlib.sha256()
    files = [Path(sim.__file__), Path(__file__)] + sorted(Path(verify.__file__).parent.glob("*.py"))
    for f in files:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def run(d: Design, outdir: Path, corners=CORNERS, min_width: float = 0.0, sims: bool = True,
        readout: dict | None = None, keep: dict | None = None) -> dict:
    """Build, verify and simulate one structure into outdir/NAME/."""
    outdir = Path(outdir).resolve() / d.name
    outdir.mkdir(parents=True, exist_ok=True)
    rec: dict = {"name": d.name, "kind": d.kind, "meta": d.meta, "ports": d.ports, "times": {}, "ok": False,
                 "bench_source": bench_source()}
    t0 = time.time()
    try:
        t = time.time()
        b = core.build(d, min_width=min_width)
        if keep is not None:
            keep["layout"] = b.layout
        files = core.write(b, outdir)
        rec["files"] = {k: str(v) for k, v in files.items()}
        rec["size_um"] = [b.width, b.height]
        rec["stats"] = b.stats
        rec["route_log"] = b.router.log if b.router else []
        rec["pins"] = {n: [layer, list(r)] for n, (layer, r) in b.pins.items()}
        rec["times"]["build"] = round(time.time() - t, 1)
        v = verify(files["gds"], d.name, files["cdl"], outdir, ports={d.name: core.port_order(d.ports)})
        rec.update({k: v[k] for k in ("drc_magic", "drc_klayout", "lvs")})
        rec["times"].update(v["times"])
        if sims:
            s = simulate(d, files["gds"], outdir, corners)
            rec["sim"] = s
            rec["times"].update(s["times"])
        rec["ok"] = v["ok"] and (not sims or _sim_ok(d, rec["sim"]))
    except Exception as e:  # a failed structure is a failed record, reported
        rec["error"] = f"{type(e).__name__}: {e}"
        rec["trace"] = traceback.format_exc()
    rec["times"]["total"] = round(time.time() - t0, 1)
    if readout:
        rec["readout"] = readout
    write_text(outdir / "result.json", json.dumps(rec, indent=1, default=str))
    write_text(outdir / f"{d.name}.md", report(rec))
    return rec


def _sim_ok(d: Design, s: dict) -> bool:
    cs = s["corners"].values()
    if d.kind == "ro":
        # a ring must oscillate, except the 20T baseline sti, reported either way
        if d.meta["cell"] == "sti":
            return True
        return all(c["rail_to_rail"] and c["divider_ok"] and c["out_ok"] for c in cs)
    if d.kind in ("chain", "array"):
        return all(c["ok"] for c in cs)
    return True


def _f(x, fmt="{:.3g}") -> str:
    return "-" if x is None else fmt.format(x)


def report(rec: dict) -> str:
    """A short Markdown report of one structure."""
    m = rec.get("meta", {})
    L = [f"# {rec['name']}", ""]
    kind = rec["kind"]
    if kind == "ro":
        L.append(f"Enabled ring oscillator: {m['stages']} stages of `{m['cell']}`; enable: {m['kick']}. "
                 f"{m['enable']}. Readout: inv_x1 on the ring's last node, {m['dividers']} divide-by-2 "
                 f"stages (dff_x1), pad driver inv_x4 -> inv_x16 on OUT into {PAD_LOAD_PF:g} pF.")
    elif kind == "chain":
        L.append(f"Delay chain: {m['stages']} stages of `{m['cell']}`, a tap every {m['per_tap']} stages "
                 f"({m['taps']} taps), each read by an inv_x1 and brought out on TAPk through a pad driver "
                 f"(inv_x4 -> inv_x16) into {PAD_LOAD_PF:g} pF.")
    elif kind == "array":
        L.append(f"Addressable array: {m['rows']} x {m['cols']} `{m['cell']}` cells on a two-line input bus "
                 f"(INA / INB in a checkerboard), row address RA[{m['row_bits'] - 1}:0], column address "
                 f"CA[{m['col_bits'] - 1}:0] decoded with NAND2 / NOR2 / inverters, a transmission gate per "
                 f"cell onto its column line, a column transmission gate onto OUT (unbuffered, "
                 f"{PAD_LOAD_PF:g} pF).")
    L.append("")
    if "error" in rec:
        L += ["**FAILED**: `" + rec["error"] + "`", ""]
    if "size_um" in rec:
        L.append(f"Size {rec['size_um'][0]:.2f} x {rec['size_um'][1]:.2f} um, {rec['stats']['instances']} "
                 f"instances, {rec['stats']['nets']} routed nets (our channel router, kit tracks).")
    if "drc_magic" in rec:
        L.append(f"Checks: Magic DRC (full) {rec['drc_magic']['count']} errors, KLayout deck "
                 f"{rec['drc_klayout']['count']} errors, {rec['lvs']['summary']}.")
    if "pins" in rec:
        L.append("Pins: " + ", ".join(f"`{n}` ({p[0]})" for n, p in sorted(rec["pins"].items())) + ".")
    L.append("")
    s = rec.get("sim")
    if s:
        L.append(f"Extracted netlist: {s['pex']['devices']} cell instances, {s['pex']['R']} R, {s['pex']['C']} C "
                 "(Magic, whole structure; VDD, VSS, VMID with capacitance, without resistance). Bench: "
                 "ngspice, kit models (combined library); rings and the pad driver .option method=gear "
                 "reltol=1e-4 gmin=1e-15 (supply current), chains and the array reltol=1e-4 (delays and "
                 "levels); corners as named (temperature, VDD; VMID = VDD/2).")
        L.append("")
        if kind == "ro":
            L += ["| corner | f ring (MHz) | swing (V) | min / max (V) | rail to rail | I(VDD) (uA) | I(VMID) (uA) "
                  "| f OUT (MHz) |", "|---|---:|---:|---|---|---:|---:|---:|"]
            for c in s["corners"].values():
                L.append(f"| {c['corner']} | {_f(c['f_MHz'], '{:.1f}')} | {_f(c['swing_V'], '{:.3f}')} | "
                         f"{_f(c['vmin'], '{:.3f}')} / {_f(c['vmax'], '{:.3f}')} | {'yes' if c['rail_to_rail'] else 'no'} | "
                         f"{_f(c['idd_uA'], '{:.1f}')} | {_f(c['imid_uA'], '{:.2f}')} | {_f(c['f_out_MHz'], '{:.4g}')} |")
            L += ["", "Divided outputs and the OUT pin, each measured in the run (its last full period, "
                  "crossings of VDD/2 after settling; expected: f ring / 2^k, within "
                  f"{sim.DIVIDER_TOL:.0%}):", "",
                  "| k | node | " + " | ".join(f"{c['corner']} (MHz)" for c in s["corners"].values()) + " |",
                  "|---|---|" + "---:|" * len(s["corners"])]
            first = next(iter(s["corners"].values()))
            for i, dv in enumerate(first["divided"] + [first["out"]]):
                cols = [_f((c["divided"] + [c["out"]])[i]["f_MHz"], "{:.4g}") for c in s["corners"].values()]
                L.append(f"| {dv['k']} | {dv['node']} | " + " | ".join(cols) + " |")
            L.append("")
            L.append("OUT into the pad load: " + "; ".join(
                f"{c['corner']} {_f(c['out']['vmin'], '{:.3f}')} / {_f(c['out']['vmax'], '{:.3f}')} V "
                f"({'ok' if c['out_ok'] else 'NOT ok'})" for c in s["corners"].values())
                + f"; run {', '.join(_f(c['t_stop_ns'], '{:.0f}') + ' ns' for c in s['corners'].values())}.")
            L.append("")
            L.append("Supply currents are the whole structure's (ring, readout, dividers, pad driver and the "
                     "charge of its load at OUT's rate), averaged over one whole period of OUT while running.")
        elif kind == "chain":
            L += ["| corner | edge | " + " | ".join(f"tap {t}" for t in range(1, m["taps"] + 1)) + " |",
                  "|---|---|" + "---:|" * m["taps"]]
            for c in s["corners"].values():
                for e, rows in c["edges"].items():
                    L.append(f"| {c['corner']} | IN {e}, node (ps) | " + " | ".join(_f(r['node_ps'], '{:.0f}') for r in rows) + " |")
                    L.append(f"| {c['corner']} | IN {e}, pin (ps) | " + " | ".join(_f(r['pin_ps'], '{:.0f}') for r in rows) + " |")
            L.append("")
            for c in s["corners"].values():
                L.append(f"- {c['corner']}: per-tap delay {_f(c['tap_delay_ps'], '{:.1f}')} ps "
                         f"({_f(c['stage_delay_ps'], '{:.1f}')} ps per stage) on the internal nodes; "
                         f"{_f(c['pin_tap_delay_ps'], '{:.1f}')} ps between neighbouring TAP pins.")
        elif kind == "array":
            for c in s["corners"].values():
                n_ok = sum(v["ok"] for v in c["vectors"])
                L.append(f"- {c['corner']}: {n_ok}/{len(c['vectors'])} address / input values give the model's "
                         f"output on OUT (DC); select to OUT delay (50 %, {PAD_LOAD_PF:g} pF): " + ", ".join(
                             f"{x['step']} step {_f(x['delay_ns'], '{:.1f}')} ns (to 90 %: {_f(x['settle_ns'], '{:.0f}')} ns)"
                             for x in c["select"]["steps"]))
            L.append("")
            first = next(iter(s["corners"].values()))
            vals = sorted({v["in"] for v in first["vectors"]})
            L += ["Output of each addressed cell (tt volts / decoded value) for each input value:", "",
                  "| row | col | " + " | ".join(f"in {v}" for v in vals) + " |", "|---|---|" + "---|" * len(vals)]
            by = {}
            for v in first["vectors"]:
                by.setdefault((v["row"], v["col"]), {})[v["in"]] = v
            for (r, k), dv in sorted(by.items()):
                L.append(f"| {r} | {k} | " + " | ".join(f"{_f(dv[v]['volts'], '{:.3f}')} V / {dv[v]['got']}"
                                                        + ("" if dv[v]["ok"] else " **!**") for v in vals) + " |")
    if rec.get("readout"):
        L += ["", "Readout path (pad driver inv_x4 -> inv_x16, extracted, into "
              f"{PAD_LOAD_PF:g} pF): " + "; ".join(
                  f"{c['corner']}: rise {_f(c['t_rise_ns'], '{:.2f}')} ns, fall {_f(c['t_fall_ns'], '{:.2f}')} ns, "
                  f"bandwidth {_f(c.get('f_max_MHz'), '{:.1f}')} MHz" for c in rec["readout"].values())
              + ". Bandwidth = 1 / (4 x the slower 10-90 % edge): each half period holds two edge times."]
    t = rec.get("times", {})
    L += ["", "Run times (s): " + ", ".join(f"{k} {v}" for k, v in t.items()), ""]
    return "\n".join(L)
