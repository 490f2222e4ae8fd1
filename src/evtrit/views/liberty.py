"""Liberty views: one library per corner in lib/evtrit__<corner>.lib, written from the
characterizer's data (evtrit.charlib). Deterministic: cells and pins sorted, fixed precision,
no dates.

Units: time ns, capacitance pF, voltage V, leakage nW; internal power tables are energies per
transition in pJ (capacitive_load_unit x voltage_unit^2), as OpenSTA reads them.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells
from .. import charlib
from ..bench.levels import rails
from ..charlib.grid import CONSTRAINT_SLEWS_NS, LOADS_X1_PF, MAX_TRANSITION_NS, SLEWS_NS

LIB_DIR = Path(__file__).resolve().parents[3] / "lib"
PREFIX = "evtrit"

T_FMT, C_FMT, E_FMT, P_FMT = "{:.4f}", "{:.6f}", "{:.6f}", "{:.6f}"   # ns, pF, pJ, nW


def lib_path(outdir: Path, corner_name: str) -> Path:
    return Path(outdir) / f"{PREFIX}__{corner_name}.lib"


def _n(fmt: str, x: float) -> str:
    s = fmt.format(x + 0.0)
    return s[1:] if re.fullmatch(r"-0\.0*", s) else s


def _q(s: str) -> str:
    return f'"{s}"'


def header_comment() -> str:
    doc = charlib.__doc__.split("Stimulus and measurement", 1)[1].split("\n", 1)[1]
    doc = doc.replace("*/", "* /")
    return ("/*\n evtrit: binary and balanced-ternary standard cells for SKY130A.\n"
            " Characterized by ngspice on the Magic-extracted netlist (R and C) of every cell, with\n"
            " the kit's combined model library, by src/evtrit/charlib/.\n\n"
            " How arcs are measured (binary and ternary pins):\n" + doc.rstrip() + "\n"
            " Ternary pins (one wire, three levels T = VSS, 0 = VMID, +1 = VDD) have no Liberty\n"
            " function: their arcs carry the worst-case tables described above, and the measured\n"
            " transitions are listed in a comment in each timing group. Leakage of a state with a\n"
            " ternary pin is listed in a comment; the leakage_power groups (binary pins only) carry\n"
            " the mean over the ternary pins' states. tiemid drives ternary 0 (VMID): its pin has no\n"
            " function, so that no tool takes it for a tie-low or tie-high cell.\n"
            " Three-state enable arcs and the reverse direction of the transmission gate (Y -> A)\n"
            " are not characterized.\n"
            " Negative internal energies are physical here. Each is paid back by the opposite edge of\n"
            " the same arc at the same point (rise + fall is positive; about 0 for a pass gate, which\n"
            " burns nothing of its own): the fall of an inverting output, where the rising input pushes\n"
            " the PMOS channel and overlap charge back into VDD, drawn again at the next rise; and the\n"
            " rise of a pass-gate edge, where the charge of the on NMOS channel returns to its gate's\n"
            " driver (EN) as the passed level rises.\n*/\n")


def library_head(corner, drives: list[int], sequential: bool = False) -> str:
    name = f"{PREFIX}_{corner.name}"
    L = [f"library ({name}) {{", header_comment(),
         "  delay_model : table_lookup;",
         "  library_features (report_delay_calculation);",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         "  capacitive_load_unit (1, pf);", '  leakage_power_unit : "1nW";',
         '  pulling_resistance_unit : "1kohm";',
         f"  nom_process : 1.0;", f"  nom_temperature : {corner.temp:.1f};",
         f"  nom_voltage : {corner.vdd:.2f};",
         f"  operating_conditions ({corner.name}) {{",
         f"    process : 1.0;", f"    temperature : {corner.temp:.1f};", f"    voltage : {corner.vdd:.2f};",
         "  }", f"  default_operating_conditions : {corner.name};",
         f"  voltage_map (VDD, {corner.vdd:.2f});", "  voltage_map (VSS, 0.00);",
         f"  voltage_map (VMID, {corner.vmid:.2f});"]
    for d in ("rise", "fall"):
        L += [f"  input_threshold_pct_{d} : 50.0;", f"  output_threshold_pct_{d} : 50.0;",
              f"  slew_lower_threshold_pct_{d} : 20.0;", f"  slew_upper_threshold_pct_{d} : 80.0;"]
    L += ["  slew_derate_from_library : 1.0;",
          f"  default_max_transition : {MAX_TRANSITION_NS:.4f};",
          "  default_fanout_load : 1.0;", "  default_input_pin_cap : 0.0;",
          "  default_inout_pin_cap : 0.0;", "  default_output_pin_cap : 0.0;",
          "  default_cell_leakage_power : 0.0;", "  default_leakage_power_density : 0.0;"]
    slews = ", ".join(_n(T_FMT, s) for s in SLEWS_NS)
    for n in sorted(set(drives)):
        loads = ", ".join(_n(C_FMT, x * n) for x in LOADS_X1_PF)
        L += [f"  lu_table_template (delay_x{n}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
              f"  power_lut_template (energy_x{n}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }"]
    if sequential:
        cs = ", ".join(_n(T_FMT, x) for x in CONSTRAINT_SLEWS_NS)
        L += [f"  lu_table_template ({constraint_template()}) {{",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f'    index_1 ("{cs}");', f'    index_2 ("{cs}");', "  }",
              f"  power_lut_template ({ENERGY_IN}) {{", "    variable_1 : input_transition_time;",
              f'    index_1 ("{slews}");', "  }"]
    return "\n".join(L) + "\n"


ENERGY_IN = "energy_in"      # internal energy of an input pin's own transition (clock, data)


def constraint_template() -> str:
    n = len(CONSTRAINT_SLEWS_NS)
    return f"constraint_{n}x{n}"


def _table(name: str, template: str, tab, fmt: str, ind: str) -> list[str]:
    rows = [", ".join(_n(fmt, x) for x in r) for r in tab]
    out = [f"{ind}{name} ({template}) {{", f"{ind}  values ( \\"]
    out += [f'{ind}    "{r}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def _when(state: dict, pins: list[str]) -> str:
    return "&".join(p if state[p] == "1" else f"!{p}" for p in pins) or "1"


def cell_leakage(leak: list[dict]) -> float:
    """cell_leakage_power (nW): the mean over every input state the characterizer measured
    (``leak``: [{"state": {pin: level}, "nW": ..}, ...])."""
    return sum(x["nW"] for x in leak) / len(leak) if leak else 0.0


def leakage_when(leak: list[dict], ternary_pins) -> dict[str, float]:
    """The leakage_power groups, {when: nW} sorted by ``when``: one per state of the binary pins
    (the ternary pins cannot be written in a ``when``), the mean over the ternary pins' states."""
    bpins = sorted(p for p in (leak[0]["state"] if leak else {}) if p not in ternary_pins)
    if not bpins:
        return {}
    groups: dict[str, list[float]] = {}
    for x in leak:
        groups.setdefault(_when(x["state"], bpins), []).append(x["nW"])
    return {w: sum(v) / len(v) for w, v in sorted(groups.items())}


def cell_text(name: str, area: float, d: dict) -> str:
    """One ``cell`` group from the characterizer's data of one corner."""
    c = cells.get(name)
    n = d["drive"]
    L = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    for a, b in sorted(c.complement.items()):     # B is always driven as not A (ls_dcvs)
        L.append(f"    pin_opposite ({_q(b)}, {_q(a)});")
    # leakage: every state in a comment; leakage_power groups over the binary pins
    leak = d["leakage"]
    L.append(f"    cell_leakage_power : {_n(P_FMT, cell_leakage(leak))};")
    if any(p in c.ternary_pins for p in (leak[0]["state"] if leak else {})):
        L.append("    /* leakage per input state (nW): " + "; ".join(
            ",".join(f"{p}={v}" for p, v in sorted(x["state"].items())) + f" {_n(P_FMT, x['nW'])}"
            for x in leak) + " */")
    for w, v in leakage_when(leak, c.ternary_pins).items():
        L += ["    leakage_power () {", f"      when : {_q(w)};", f"      value : {_n(P_FMT, v)};", "    }"]
    for pg, typ in (("VDD", "primary_power"), ("VMID", "primary_power"), ("VSS", "primary_ground")):
        if pg == "VMID" and not cells.has_vmid_pin(name):
            continue    # no VMID track in this cell (its VMID well is tied by tap_vmid)
        L += [f"    pg_pin ({pg}) {{", f"      pg_type : {typ};", f"      voltage_name : {pg};", "    }"]
    if d.get("ff"):
        ff = d["ff"]
        L += [f"    ff ({ff['iq']}, {ff['iqn']}) {{", f"      next_state : {_q(ff['next_state'])};",
              f"      clocked_on : {_q(ff['clocked_on'])};", "    }"]
    for pin in sorted(c.pins):
        direction = c.pins[pin]
        pd = d["pins"].get(pin, {})
        lo, hi = rails(c, pin)
        L += [f"    pin ({pin}) {{", f"      direction : {direction};",
              f"      related_power_pin : {hi};", f"      related_ground_pin : {lo};"]
        if pin in c.ternary_pins:
            L.append("      /* ternary pin: T = VSS, 0 = VMID, +1 = VDD */")
        if pd.get("clock"):
            L.append("      clock : true;")
        if pd.get("capacitance") is not None:
            L += [f"      capacitance : {_n(C_FMT, pd['capacitance'])};",
                  f"      rise_capacitance : {_n(C_FMT, pd['rise_capacitance'])};",
                  f"      fall_capacitance : {_n(C_FMT, pd['fall_capacitance'])};"]
        if pd.get("function"):
            L.append(f"      function : {_q(pd['function'])};")
        if pd.get("three_state"):
            L.append(f"      three_state : {_q(pd['three_state'])};")
        if pd.get("max_capacitance") is not None:
            L.append(f"      max_capacitance : {_n(C_FMT, pd['max_capacitance'])};")
        for t in sorted(pd.get("timing", []), key=lambda t: t["related_pin"]):
            L += ["      timing () {", f"        related_pin : {_q(t['related_pin'])};",
                  f"        timing_sense : {t['timing_sense']};",
                  f"        timing_type : {t.get('timing_type', 'combinational')};"]
            if pin in c.ternary_pins or t["related_pin"] in c.ternary_pins:
                L.append("        /* worst of the measured transitions (input:output): "
                         + ", ".join(t["edges"]) + " */")
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if k in t:
                    L += _table(k, f"delay_x{n}", t[k], T_FMT, "        ")
            L.append("      }")
        for t in sorted(pd.get("timing", []), key=lambda t: t["related_pin"]):
            if "rise_power" not in t and "fall_power" not in t:
                continue
            L += ["      internal_power () {", f"        related_pin : {_q(t['related_pin'])};"]
            if t.get("pass_edges"):
                L.append("        /* pass-gate edges, the load charged by an input's driver (no load "
                         "energy subtracted): " + ", ".join(t["pass_edges"]) + " */")
            for k in ("rise_power", "fall_power"):
                if k in t:
                    L += _table(k, f"energy_x{n}", t[k], E_FMT, "        ")
            L.append("      }")
        for t in sorted(pd.get("constraints", []), key=lambda t: (t["related_pin"], t["timing_type"])):
            L += ["      timing () {", f"        related_pin : {_q(t['related_pin'])};",
                  f"        timing_type : {t['timing_type']};"]
            for k in ("rise_constraint", "fall_constraint"):
                L += _table(k, constraint_template(), t[k], T_FMT, "        ")
            L.append("      }")
        if pd.get("power"):
            L.append("      internal_power () {")
            for k in ("rise_power", "fall_power"):
                L += _table(k, ENERGY_IN, [pd["power"][k]], E_FMT, "        ")
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return "\n".join(L) + "\n"


def library_text(corner, data: dict, others: dict[str, str] | None = None) -> str:
    """The whole library of one corner from {cell: characterizer data}; ``others`` are cell
    groups kept as text (cells not re-characterized this time)."""
    texts = {nm: cell_text(nm, d["area"], d["corners"][corner.name]) for nm, d in data.items()}
    for nm, t in (others or {}).items():
        texts.setdefault(nm, t)
    drives = [int(x) for t in texts.values() for x in re.findall(r"delay_x(\d+)", t)]
    seq = any(f"({constraint_template()})" in t or f"({ENERGY_IN})" in t for t in texts.values())
    return library_head(corner, drives or [1], seq) + "".join(texts[nm] for nm in sorted(texts)) + "}\n"


def write_libraries(data: dict, outdir: Path, keep_others: bool = False) -> list[Path]:
    """Write one library per corner; with ``keep_others`` the cells of an existing library that
    are not in ``data`` are kept (re-characterizing a few cells)."""
    from ..geom import atomic_path
    from ..verify import spice
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cor in spice.CORNERS.values():
        if not all(cor.name in d["corners"] for d in data.values()):
            continue
        p = lib_path(outdir, cor.name)
        others = split_library(p.read_text())[1] if keep_others and p.exists() else {}
        with atomic_path(p) as tmp:
            tmp.write_text(library_text(cor, data, others))
        paths.append(p)
    return paths


# ---- reading back -----------------------------------------------------------------------------
def split_library(text: str) -> tuple[str, dict[str, str]]:
    """(head up to the first cell, {cell name: cell group text}) of a library we wrote."""
    parts = re.split(r"(?m)^(?=  cell \()", text)
    head, cells_ = parts[0], {}
    for p in parts[1:]:
        m = re.match(r"  cell \((\w+)\)", p)
        body = p.split("\n  }\n", 1)[0] + "\n  }\n"
        cells_[m.group(1)] = body
    return head, cells_


def cell_views(name: str, lib_dir: Path | None = None) -> dict[str, str]:
    """Per-corner Liberty text of one cell, cut from the committed library files (a complete
    library holding the templates and that one cell); {} where the cell is not characterized."""
    from ..verify import spice
    out = {}
    for cor in spice.CORNERS.values():
        p = lib_path(lib_dir or LIB_DIR, cor.name)
        if not p.exists():
            continue
        head, cs = split_library(p.read_text())
        if name in cs:
            out[cor.name] = head + cs[name] + "}\n"
    return out
