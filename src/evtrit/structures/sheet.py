"""The bring-up sheet: for every structure on the macro, its pins, how to enable it, and the
expected frequency (rings) or delay (chains, array select) at tt and ss, every number taken from
the extracted simulation of that structure (its record in build/macro/macro.json, written by
`evtrit macro`), with the bench stated. Markdown, CSV, and the array's golden vectors."""
from __future__ import annotations

import csv
import io
from pathlib import Path

from . import RecordError, load_record
from .core import PAD_LOAD_PF
from .designs import OUT_MAX_MHZ

TT, SS = "tt_025C_1v80", "ss_100C_1v60"

BENCH = (f"Bench: VDD and VMID from two separate supplies (VMID = VDD/2; VSS = 0 V), every output "
         f"pin into {PAD_LOAD_PF:g} pF (pad, ESD, bond wire, board and probe), inputs driven rail to rail "
         "(ternary inputs: VSS / VMID / VDD). The tt column is the kit's tt models at 25 C and VDD = "
         "1.80 V; the ss column is the slow bound (ss models, 100 C, VDD = 1.60 V): a bench at room "
         "temperature and 1.60 V should read between the two. Every number is measured by ngspice on the "
         "Magic-extracted netlist (R and C; the VDD, VSS and VMID nets with their capacitance but no "
         "resistance, as the bench drives them from ideal sources at the pins) of that structure, or "
         "is arithmetic on such measurements where its row says so (the readout bandwidth from its "
         "edges, a chain's per-stage delay from its tap delays); no frequency is computed from another "
         "(every divided output and OUT is its own period in the ring's run).")


def _g(x, fmt="{:.4g}"):
    return "" if x is None else fmt.format(x)


def rows(macro: dict) -> list[dict]:
    """One row per quantity: structure, pins, enable, quantity, tt, ss, unit, notes."""
    out = []
    for rec in macro["structures"]:
        try:
            out += _rows(rec)
        except KeyError as e:
            raise RecordError(f"structure {rec.get('name', '?')}: no field {e.args[0]!r}") from None
    return out


def _rows(rec: dict) -> list[dict]:
    out: list[dict] = []
    n, kind = rec["name"], rec["kind"]
    pins = " ".join(f"{n}_{p}" for p in sorted(rec.get("ports", {})))
    base = {"structure": n, "kind": kind, "pins": pins}
    if "error" in rec:
        return [base | {"enable": "", "quantity": "status", "tt": "", "ss": "", "unit": "",
                        "notes": "no simulation: " + rec["error"]}]
    m, s = rec["meta"], rec["sim"]["corners"]
    tt, ss = s[TT], s[SS]
    if not rec.get("ok"):
        why = []
        for k, nm in (("drc_magic", "Magic DRC"), ("drc_klayout", "KLayout DRC")):
            if rec.get(k, {}).get("count"):
                why.append(f"{nm} {rec[k]['rules']}")
        if rec.get("lvs") and not rec["lvs"]["clean"]:
            why.append(rec["lvs"]["summary"])
        out.append(base | {"enable": "", "quantity": "status", "tt": "", "ss": "", "unit": "",
                           "notes": "CHECKS FAILED: " + ("; ".join(why) or "below its pass mark")
                           + " (numbers below are from its extracted netlist all the same)"})
    if kind == "ro":
        en = (f"drive {n}_EN high to run (low: stopped, {m['held']}); read {n}_OUT = ring / "
              f"2^{m['dividers']}")
        quench = [f"{c['corner'][:2]}: no oscillation, node {m['tap']} settles at {c['vend']:.3f} V"
                  for c in (tt, ss) if not c.get("f_MHz") and c.get("vend") is not None]
        out.append(base | {"enable": en, "quantity": "ring frequency", "tt": _g(tt.get("f_MHz")),
                           "ss": _g(ss.get("f_MHz")), "unit": "MHz",
                           "notes": f"{m['stages']} x {m['cell']} + enable stage; internal node {m['tap']}"
                           + ("; " + "; ".join(quench) if quench else "")})
        out.append(base | {"enable": en, "quantity": f"OUT frequency (ring / {2 ** m['dividers']})",
                           "tt": _g(tt.get("f_out_MHz")), "ss": _g(ss.get("f_out_MHz")), "unit": "MHz",
                           "notes": "the pin to measure; its period in the run, into the pad load"})
        out.append(base | {"enable": en, "quantity": "OUT swing (min / max)",
                           "tt": f"{_g(tt['out'].get('vmin'), '{:.3f}')} / {_g(tt['out'].get('vmax'), '{:.3f}')}",
                           "ss": f"{_g(ss['out'].get('vmin'), '{:.3f}')} / {_g(ss['out'].get('vmax'), '{:.3f}')}",
                           "unit": "V", "notes": "into the pad load"})
        for dv_t, dv_s in zip(tt.get("divided", []), ss.get("divided", [])):
            out.append(base | {"enable": en, "quantity": f"divided output /{2 ** dv_t['k']} ({dv_t['node']}, internal)",
                               "tt": _g(dv_t["f_MHz"]), "ss": _g(dv_s["f_MHz"]), "unit": "MHz",
                               "notes": "its period in the run"})
        out.append(base | {"enable": en, "quantity": "ring swing (min / max)",
                           "tt": f"{_g(tt.get('vmin'), '{:.3f}')} / {_g(tt.get('vmax'), '{:.3f}')}",
                           "ss": f"{_g(ss.get('vmin'), '{:.3f}')} / {_g(ss.get('vmax'), '{:.3f}')}", "unit": "V",
                           "notes": "rail to rail" if tt.get("rail_to_rail") and ss.get("rail_to_rail")
                           else "NOT rail to rail (quench or reduced swing)"})
        out.append(base | {"enable": en, "quantity": "I(VDD) running", "tt": _g(tt.get("idd_uA"), "{:.1f}"),
                           "ss": _g(ss.get("idd_uA"), "{:.1f}"), "unit": "uA",
                           "notes": "whole structure incl. dividers, pad driver and its load at OUT's rate; "
                           "mean over one period of OUT"})
        out.append(base | {"enable": en, "quantity": "I(VMID) running", "tt": _g(tt.get("imid_uA"), "{:.3f}"),
                           "ss": _g(ss.get("imid_uA"), "{:.3f}"), "unit": "uA", "notes": ""})
    elif kind == "chain":
        en = f"step {n}_IN; TAPk follow after k x {m['per_tap']} stages"
        out.append(base | {"enable": en, "quantity": "tap-to-tap delay at the pins",
                           "tt": _g(tt.get("pin_tap_delay_ps"), "{:.1f}"), "ss": _g(ss.get("pin_tap_delay_ps"), "{:.1f}"),
                           "unit": "ps", "notes": f"mean over taps and both edges; {m['per_tap']} stages of {m['cell']}"})
        out.append(base | {"enable": en, "quantity": "per-stage delay", "tt": _g(tt.get("stage_delay_ps"), "{:.1f}"),
                           "ss": _g(ss.get("stage_delay_ps"), "{:.1f}"), "unit": "ps",
                           "notes": "internal tap nodes, mean over taps and edges"})
        for e in ("rise", "fall"):
            for rt_, rs_ in zip(tt.get("edges", {}).get(e, []), ss.get("edges", {}).get(e, [])):
                out.append(base | {"enable": en, "quantity": f"IN {e} to TAP{rt_['tap']}",
                                   "tt": _g(rt_["pin_ps"], "{:.0f}"), "ss": _g(rs_["pin_ps"], "{:.0f}"),
                                   "unit": "ps", "notes": "includes the pad driver"})
    elif kind == "array":
        en = (f"set {n}_RA / {n}_CA (binary, LSB 0), drive {n}_INA / {n}_INB, read {n}_OUT "
              "(see array_golden.csv)")
        for st_t, st_s in zip(tt["select"]["steps"], ss["select"]["steps"]):
            out.append(base | {"enable": en, "quantity": f"select to OUT ({st_t['step']} step {st_t['from']} -> {st_t['to']})",
                               "tt": _g(st_t["delay_ns"], "{:.1f}"), "ss": _g(st_s["delay_ns"], "{:.1f}"), "unit": "ns",
                               "notes": f"50 % point; to 90 %: {_g(st_t['settle_ns'], '{:.0f}')} / "
                                        f"{_g(st_s['settle_ns'], '{:.0f}')} ns"})
        ok_t = sum(v["ok"] for v in tt["vectors"])
        ok_s = sum(v["ok"] for v in ss["vectors"])
        out.append(base | {"enable": en, "quantity": "addressed outputs as the model (DC)",
                           "tt": f"{ok_t}/{len(tt['vectors'])}", "ss": f"{ok_s}/{len(ss['vectors'])}", "unit": "",
                           "notes": f"{m['rows']} x {m['cols']} {m['cell']}"})
    elif kind == "readout":
        en = f"drive {n}_IN, read {n}_OUT (inv_x1 -> inv_x4 -> inv_x16, inverting)"
        for q, key, unit, fmt in (("OUT rise 10-90 %", "t_rise_ns", "ns", "{:.2f}"),
                                  ("OUT fall 90-10 %", "t_fall_ns", "ns", "{:.2f}"),
                                  ("IN to OUT delay", "t_pd_ns", "ns", "{:.2f}"),
                                  ("readout bandwidth", "f_max_MHz", "MHz", "{:.1f}")):
            out.append(base | {"enable": en, "quantity": q, "tt": _g(tt.get(key), fmt), "ss": _g(ss.get(key), fmt),
                               "unit": unit, "notes": "1 / (4 x slower edge)" if key == "f_max_MHz" else ""})
    return out


def markdown(macro: dict, rws: list[dict]) -> str:
    L = ["# evtrit shuttle macro: bring-up sheet", "",
         "Generated by `evtrit sheet` from `build/macro` (the records of `evtrit macro`). " + BENCH, ""]
    if macro.get("macro"):
        w, h = macro["macro"]["size_um"]
        L.append(f"Macro `evtrit_macro`: {w:.2f} x {h:.2f} um. Supplies: VDD, VSS, VMID as met4 straps "
                 "(pins on the top and bottom edges); signal pins on met3 at the left edge, named "
                 "STRUCTURE_PIN.")
        L.append("")
    ro = next((r for r in macro["structures"] if r["kind"] == "readout" and r.get("sim")), None)
    if ro:
        c = ro["sim"]["corners"]
        L.append(f"Readout path: every OUT / TAP pin is driven by inv_x4 -> inv_x16; into {PAD_LOAD_PF:g} pF it "
                 f"follows up to {c[TT]['f_max_MHz']:.1f} MHz (tt) / {c[SS]['f_max_MHz']:.1f} MHz (ss) "
                 "(1 / (4 x the slower 10-90 % edge)). A ring is therefore divided on chip (dff_x1 ripple "
                 f"divider, as many stages as bring its estimated tt frequency to {OUT_MAX_MHZ:g} MHz or below) before its "
                 "OUT pin; the ring's run holds the whole path to OUT, and the internal divided outputs are "
                 "listed for reference.")
        L.append("")
    cur = None
    for r in rws:
        if r["structure"] != cur:
            cur = r["structure"]
            how = next((x["enable"] for x in rws if x["structure"] == cur and x["enable"]), "-")
            L += ["", f"## {cur}", "", f"Pins: `{r['pins'].replace(' ', '`, `')}`, plus VDD / VSS / VMID. "
                  f"How: {how}.", "", "| quantity | tt | ss | unit | notes |", "|---|---:|---:|---|---|"]
        L.append(f"| {r['quantity']} | {r['tt']} | {r['ss']} | {r['unit']} | {r['notes']} |")
    if macro.get("pending"):
        L += ["", "## Pending (not on this macro yet)", ""]
        for p in macro["pending"]:
            L.append(f"- `{p['structure']}`: waits for {', '.join(p['missing'])} ({p.get('why', 'not in the library yet')})")
    L.append("")
    return "\n".join(L)


def to_csv(rws: list[dict]) -> str:
    f = io.StringIO()
    w = csv.DictWriter(f, ["structure", "kind", "pins", "enable", "quantity", "tt", "ss", "unit", "notes"],
                       lineterminator="\n")
    w.writeheader()
    for r in rws:
        w.writerow(r)
    return f.getvalue()


def golden(rec: dict) -> str:
    """Every address and input value of the array with its expected output, for a bench to
    replay: address bits, bus levels (symbol and volts at tt / ss), expected OUT (symbol, and the
    extracted simulation's DC volts at tt / ss)."""
    m = rec["meta"]
    s = rec["sim"]["corners"]
    tt, ss = s[TT], s[SS]
    f = io.StringIO()
    cols = ["row", "col"] + [f"RA{b}" for b in range(m["row_bits"])] + [f"CA{b}" for b in range(m["col_bits"])] + \
        ["INA", "INB", "INA_V_tt", "INB_V_tt", "INA_V_ss", "INB_V_ss", "selected_line", "expect_OUT",
         "OUT_V_tt", "OUT_V_ss", "sim_ok_tt", "sim_ok_ss"]
    w = csv.writer(f, lineterminator="\n")
    w.writerow(cols)
    tern = m["ternary"]

    def volts(v, vdd):
        return {"T": 0.0, "0": vdd / 2, "1": vdd}[v] if tern else {"0": 0.0, "1": vdd}[v]
    for a, b in zip(tt["vectors"], ss["vectors"]):
        row = [a["row"], a["col"]] + [(a["row"] >> k) & 1 for k in range(m["row_bits"])] + \
            [(a["col"] >> k) & 1 for k in range(m["col_bits"])] + \
            [a["INA"], a["INB"], f"{volts(a['INA'], 1.8):.2f}", f"{volts(a['INB'], 1.8):.2f}",
             f"{volts(a['INA'], 1.6):.2f}", f"{volts(a['INB'], 1.6):.2f}", a["line"], a["expect"],
             _g(a["volts"], "{:.3f}"), _g(b["volts"], "{:.3f}"), int(a["ok"]), int(b["ok"])]
        w.writerow(row)
    return f.getvalue()


def texts(macro_dir: Path) -> dict[str, str]:
    """The sheet's files by name, made from macro_dir/macro.json; RecordError (one line: the file
    and what is wrong) when there are no records or they are damaged."""
    src = Path(macro_dir) / "macro.json"
    if not src.is_file():
        raise RecordError(f"no macro records in {macro_dir} (no macro.json): `evtrit macro` "
                          "(or `make macro`) makes them")
    macro = load_record(src)
    try:
        rws = rows(macro)
        out = {"sheet.md": markdown(macro, rws), "sheet.csv": to_csv(rws)}
        arr = next((r for r in macro["structures"] if r["kind"] == "array" and r.get("sim")), None)
        if arr:
            out["array_golden.csv"] = golden(arr)
    except RecordError as e:
        raise RecordError(f"{src}: {e}") from None
    except KeyError as e:
        raise RecordError(f"{src}: no field {e.args[0]!r}") from None
    except (TypeError, AttributeError, IndexError, ValueError) as e:
        raise RecordError(f"{src}: unexpected content ({e})") from None
    return out
