"""The checker's own view of a cell's states, from its DC operating points (no Verilog model):
each pin's levels as the cell's schematic states them (not the cell definition's), the legal
input states (CellDef.legal, complementary inputs mirrored), a static copy per state
whose ``op`` gives its leakage (-sum V*I over every source), its sources' static power and its
output levels (open, and pulled weakly to VSS and to VDD: an output that follows the pull is
floating), and from those the groups that sensitize an output and the timing senses."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..cells import schematic
from . import decks as D
from .decks import Part

ORDER = {"T": 0, "0": 1, "1": 2}
PULL_OHM = 1e7


def supplies(c, pin: str) -> tuple[str, ...]:
    """The supplies of a pin's levels, lowest first, as the cell's schematic states them (its
    *.PINLEVELS line), not as the cell definition the characterizer drives does."""
    return schematic.pin_levels(c.cdl)[pin]


def levels(c, pin: str) -> tuple[str, ...]:
    return ("T", "0", "1") if len(supplies(c, pin)) == 3 else ("0", "1")


def volts(c, pin: str, level: str, corner: D.Corner) -> float:
    return corner.rail(dict(zip(levels(c, pin), supplies(c, pin)))[level])


def rails(c, pin: str) -> tuple[str, str]:
    """The supplies of a pin's lowest and highest level as the checker drives or decodes it."""
    s = supplies(c, pin)
    return s[0], s[-1]


def declaration(c, x: D.Extracted) -> dict:
    """The checker's own account of a cell's pins, beside its records: every signal pin's
    direction, levels and the rails of its lowest and highest level (its stimulus and its
    decoding), the extracted cell's ports and the supplies its devices connect to
    (declared.pin_points holds the Liberty to these)."""
    return {"pins": {p: {"direction": d, "levels": list(levels(c, p)), "rails": list(rails(c, p))}
                     for p, d in c.pins.items()},
            "ports": list(x.ports), "device_rails": D.device_rails(x)}


def ins_outs(c) -> tuple[list[str], list[str]]:
    return ([p for p, d in c.pins.items() if d == "input"], [p for p, d in c.pins.items() if d == "output"])


def mate(c, pin: str) -> str | None:
    m = {**c.complement, **{v: k for k, v in c.complement.items()}}
    return m.get(pin)


def inverse(level: str) -> str:
    return {"0": "1", "1": "0"}[level]


def states(c) -> list[dict[str, str]]:
    ins, _ = ins_outs(c)
    free = [p for p in ins if p not in c.complement]
    out = []
    for combo in itertools.product(*(levels(c, p) for p in free)):
        s = dict(zip(free, combo))
        for p, src in c.complement.items():
            s[p] = inverse(s[src])
        s = {p: s[p] for p in ins}
        if c.legal is None or c.legal(s):
            out.append(s)
    return out


def state_key(s: dict[str, str]) -> str:
    return ",".join(f"{p}={v}" for p, v in s.items())


def parse_key(key: str) -> dict[str, str]:
    """The input state of a ``state_key``."""
    return dict(kv.split("=") for kv in key.split(",")) if key else {}


@dataclass
class Group:
    pin: str
    a: str
    b: str
    side: dict[str, str]
    cap_only: bool = False

    def state(self, c, level: str) -> dict[str, str]:
        ins, _ = ins_outs(c)
        s = dict(self.side)
        s[self.pin] = level
        m = mate(c, self.pin)
        if m:
            s[m] = inverse(level)
        return {p: s[p] for p in ins}


def groups(c) -> list[Group]:
    ins, _ = ins_outs(c)
    legal = {state_key(s) for s in states(c)}
    out = []
    for pin in ins:
        others = [p for p in ins if p not in (pin, mate(c, pin))]
        mine = []
        for side in itertools.product(*(levels(c, p) for p in others)):
            for a, b in itertools.combinations(levels(c, pin), 2):
                g = Group(pin, a, b, dict(zip(others, side)))
                if state_key(g.state(c, a)) in legal and state_key(g.state(c, b)) in legal:
                    mine.append(g)
        if not mine:    # a pin with no legal change alone (tgate EN): its capacitance only
            lv = levels(c, pin)
            mine.append(Group(pin, lv[0], lv[-1], {p: levels(c, p)[0] for p in others}, cap_only=True))
        out += mine
    return out


def sensitizing(c, dc: dict) -> list[Group]:
    """The groups whose two states give an output two different driven levels (from the DC
    operating points), and for a pin with none a capacitance-only group."""
    _, outs = ins_outs(c)
    lv = dc["levels"]
    out, pins = [], set()
    for g in groups(c):
        if g.cap_only:
            continue
        ka, kb = state_key(g.state(c, g.a)), state_key(g.state(c, g.b))
        if any(lv[ka][o] != lv[kb][o] and lv[ka][o] in ORDER and lv[kb][o] in ORDER for o in outs):
            out.append(g)
            pins.add(g.pin)
    for g in groups(c):
        if g.pin not in pins and (g.cap_only or not any(h.pin == g.pin and h.cap_only for h in out)):
            lvs = levels(c, g.pin)
            if g.cap_only or (g.a, g.b) == (lvs[0], lvs[-1]) and all(v == levels(c, p)[0] for p, v in g.side.items()):
                out.append(Group(g.pin, g.a, g.b, g.side, cap_only=True))
                pins.add(g.pin)
    return out


def static_part(c, x, corner: D.Corner, pre: str) -> Part:
    """A static copy per legal input state (output open; pulled weakly by ``alter``)."""
    ins, outs = ins_outs(c)
    sts = states(c)
    L, lets, pulls = [], [], []
    for k, s in enumerate(sts):
        n = f"{pre}s{k}"
        L += [f"VDD{n} vdd{n} 0 {corner.vdd:g}", f"VMID{n} vmid{n} 0 {corner.vmid:g}"]
        conn = {"VDD": f"vdd{n}", "VMID": f"vmid{n}", "VSS": "0"}
        for p in ins:
            L.append(f"VI{n}{p} i{n}{p} 0 {volts(c, p, s[p], corner):g}")
            conn[p] = f"i{n}{p}"
        for o in outs:
            conn[o] = f"o{n}{o}"
            L.append(f"RP{n}{o} o{n}{o} vpull 1e15")
            pulls.append((f"rp{n}{o}", f"{n}_{o}", f"o{n}{o}"))
        L.append(D.instance(n, x, conn))
        lets += [f"let ivdd_{n} = i(vdd{n})", f"let ivmid_{n} = i(vmid{n})"]
        lets += [f"let iin_{n}_{p} = i(vi{n}{p})" for p in ins]
        lets += [f"let vo_{n}_{o} = v(o{n}{o})" for o in outs]
    return Part(L, lets, pulls, [], 0.0, {"states": sts, "pre": pre})


DECODE = 0.15    # an output level: within 15 % of VDD of a level's voltage, else X


def decode(c, o: str, v: float, corner: D.Corner) -> str:
    best = min(levels(c, o), key=lambda lv: abs(volts(c, o, lv, corner) - v))
    return best if abs(volts(c, o, best, corner) - v) < DECODE * corner.vdd else "X"


def analyse_static(c, corner: D.Corner, info: dict, vals: dict) -> dict:
    """Per legal input state: leakage (nW, every source), static supply power (W), output
    levels (T/0/1, Z for a floating output, X for none)."""
    ins, outs = ins_outs(c)
    vdd, vmid = corner.vdd, corner.vmid
    vals = D.Values(vals)
    rec = {"cell": c.name, "corner": corner.name, "kind": "combinational", "leakage": {},
           "levels": {}, "static_w": {}, "side_w": {}, "vdc": {}}
    pre = info["pre"]
    for k, s in enumerate(info["states"]):
        n, key = f"{pre}s{k}", state_key(s)
        ps = -(vdd * vals[f"ivdd_{n}"] + vmid * vals[f"ivmid_{n}"])
        pin = -sum(volts(c, p, s[p], corner) * vals[f"iin_{n}_{p}"] for p in ins)
        rec["static_w"][key] = ps
        rec["side_w"][key] = {p: -volts(c, p, s[p], corner) * vals[f"iin_{n}_{p}"] for p in ins}
        rec["vdc"][key] = {o: vals[f"vo_{n}_{o}"] for o in outs}
        rec["leakage"][key] = (ps + pin) * 1e9
        lv = {}
        for o in outs:
            v = vals[f"vo_{n}_{o}"]
            dn, up = vals.get(f"dn_{n}_{o}", v), vals.get(f"up_{n}_{o}", v)
            lv[o] = "Z" if abs(up - dn) > 0.1 * vdd else decode(c, o, v, corner)
        rec["levels"][key] = lv
    return rec
