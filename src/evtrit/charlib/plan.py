"""What the Verilog model says about a cell (bench/model.py, Icarus): the groups to simulate
(an input, a side-input vector and a pair of levels for which an output changes), the timing
sense of each arc, and the Liberty function of each binary output."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..bench import model

ORDER = {"T": 0, "0": 1, "1": 2}                     # ternary order (binary 0 < 1 likewise)
LEVELS_TERN = ("T", "0", "1")
LEVELS_BIN = ("0", "1")


def ins_outs(c) -> tuple[list[str], list[str]]:
    """Inputs and outputs as the benches drive them (CellDef.bench_pins: an inout pin of a
    transmission gate is driven as an input on one side and loaded as an output on the other)."""
    pins = getattr(c, "bench_pins", None) or c.pins
    return ([p for p, d in pins.items() if d == "input"], [p for p, d in pins.items() if d == "output"])


def levels_of(c, pin: str) -> tuple[str, ...]:
    return LEVELS_TERN if pin in c.ternary_pins else LEVELS_BIN


@dataclass(frozen=True)
class Group:
    """One stimulus: input ``pin`` goes a -> b -> a with the other inputs held at ``side``."""
    pin: str
    side: tuple          # ((pin, level), ...) sorted
    a: str
    b: str
    outs: tuple          # ((out, level at a, level at b), ...) for outputs that change
    state_a: tuple = ()  # the input vector (levels in plan()'s input order) at a, and at b
    state_b: tuple = ()

    @property
    def key(self) -> str:
        s = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.pin}_{self.a}{self.b}_{s}".lower()


def partner(c) -> dict[str, str]:
    """Complementary input pairs, both ways (ls_dcvs: {"B": "A", "A": "B"})."""
    return {**c.complement, **{v: k for k, v in c.complement.items()}}


def inverse(level: str) -> str:
    return {"0": "1", "1": "0"}[level]


def plan(c) -> dict:
    """Everything the model says about a cell: groups to simulate, functions, unateness."""
    ins, outs = ins_outs(c)
    vecs = model.vectors(c)
    vals = model.evaluate(c, vecs) if ins or outs else [{}]
    table = {tuple(v[p] for p in ins): o for v, o in zip(vecs, vals)}
    groups, sense = [], {}
    mate = partner(c)
    for pin in ins:
        others = [p for p in ins if p != pin and p != mate.get(pin)]
        for sidev in itertools.product(*(levels_of(c, p) for p in others)):
            side = tuple(sorted(zip(others, sidev)))
            sd = dict(side)
            for a, b in itertools.combinations(levels_of(c, pin), 2):
                # a complementary input (ls_dcvs: B = not A) moves with the pin, mirrored
                ka = tuple(a if p == pin else inverse(a) if p == mate.get(pin) else sd[p] for p in ins)
                kb = tuple(b if p == pin else inverse(b) if p == mate.get(pin) else sd[p] for p in ins)
                if ka not in table or kb not in table:      # not a legal input state
                    continue
                oa, ob = table[ka], table[kb]
                ch = tuple((o, oa[o], ob[o]) for o in outs
                           if oa[o] != ob[o] and oa[o] in ORDER and ob[o] in ORDER)
                for o, x, y in ch:
                    s = sense.setdefault((o, pin), set())
                    s.add("positive" if ORDER[y] > ORDER[x] else "negative")
                if ch:
                    groups.append(Group(pin, side, a, b, ch, ka, kb))
    for pin in ins:
        if not any(g.pin == pin for g in groups):
            # no arc (an enable whose effect is z, or a pin that changes nothing alone): one
            # group only for its capacitance, side inputs at their lowest level, legal or not
            lv = levels_of(c, pin)
            side = tuple(sorted((p, levels_of(c, p)[0]) for p in ins if p != pin))
            groups.append(Group(pin, side, lv[0], lv[-1], ()))
    unate = {k: ("positive_unate" if v == {"positive"} else
                 "negative_unate" if v == {"negative"} else "non_unate") for k, v in sense.items()}
    funcs, tristate = {}, {}
    if all(p not in c.ternary_pins for p in ins):
        # a pin driven as the complement of another (ls_dcvs: B = !A) is not a variable of the
        # function: it is written in the true pin, with pin_opposite in the cell
        names = [p for p in ins if p not in c.complement]
        full = list(itertools.product("01", repeat=len(names)))
        proj = {}
        for k, o in table.items():
            proj.setdefault(tuple(v for q, v in zip(ins, k) if q in names), o)
        for o in outs:
            if o in c.ternary_pins:
                continue
            val = {k: proj[k][o] if k in proj else "X" for k in full}   # illegal: don't care
            on = [k for k in full if val[k] == "1"]
            off = [k for k in full if val[k] == "0"]
            z = [k for k in full if val[k] == "z"]
            dc = [k for k in full if val[k] not in ("0", "1", "z")]
            funcs[o] = boolean(names, on, dc + z, off)
            if z:
                tristate[o] = boolean(names, z, dc, on + off)
    return {"inputs": ins, "outputs": outs, "table": table, "groups": groups, "unate": unate,
            "functions": funcs, "three_state": tristate,
            "vectors": [tuple(v[p] for p in ins) for v in vecs]}


# ---- a Liberty function from a truth table (Quine-McCluskey, small inputs) ---------------------
def boolean(names: list[str], on: list, dc: list, off: list) -> str:
    if not names:
        return "1" if on else "0"
    if not off:
        return "1"
    if not on:
        return "0"
    return shorter_form(_sop(names, on, dc), _sop(names, off, dc))


def shorter_form(sop: str, inv: str) -> str:
    """The function as written: the sum of products of the on-set ``sop``, or the complement of
    the off-set's ``inv`` where that is shorter by more than 3 characters."""
    if len(inv) + 3 < len(sop):
        return f"!({inv})" if ("|" in inv or "&" in inv) else f"!{inv}"
    return sop


def covers(p: tuple, m: tuple) -> bool:
    """Whether the implicant ``p`` (0, 1 or "-" per input) covers the minterm ``m``."""
    return all(pv == "-" or pv == mv for pv, mv in zip(p, m))


def best_prime(primes, need) -> tuple:
    """The next prime implicant of the cover: the one that covers the most minterms still
    uncovered (``need``); of equal cover the one with the most "-" (the fewest literals), then
    the first in text order."""
    return max(sorted(primes, key=str), key=lambda p: (sum(covers(p, m) for m in need),
                                                       sum(v == "-" for v in p)))


def _sop(names, on, dc) -> str:
    n = len(names)
    terms = {tuple(int(x) for x in t) for t in on + dc}
    primes, cur = set(), terms
    while cur:
        nxt, used = set(), set()
        for x, y in itertools.combinations(sorted(cur, key=str), 2):
            diff = [i for i in range(n) if x[i] != y[i]]
            if len(diff) == 1 and "-" not in (x[diff[0]], y[diff[0]]):
                t = tuple("-" if i == diff[0] else x[i] for i in range(n))
                nxt.add(t)
                used |= {x, y}
        primes |= cur - used
        cur = nxt
    need = {tuple(int(x) for x in t) for t in on}
    cover = []
    while need:
        best = best_prime(primes, need)
        cover.append(best)
        need = {m for m in need if not covers(best, m)}
    parts = []
    for p in sorted(cover, key=str):
        lits = [(nm if v == 1 else f"!{nm}") for nm, v in zip(names, p) if v != "-"]
        parts.append("&".join(lits) if lits else "1")
    if len(parts) == 1:
        return parts[0]
    return " | ".join(f"({t})" if "&" in t else t for t in parts)
