"""The sign-off gates sit exactly on their limits: a layout at a design rule passes both DRC decks
and one grid step under it fails with that rule; a schematic W just inside netgen's property
tolerance matches and just outside it is a property error."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import drc_edges
import lvs_edges
import pytest

from evtrit import cells
from evtrit.rules import RULES
from evtrit.verify import extract, klayout_drc, lvs, magic_drc

DECKS = ("magic", "klayout")
EDGE_RULES = drc_edges.EDGE_RULES


def _deck_name(deck: str, rule: str) -> str:
    """The name a deck reports ``rule`` under (the rule table's tag, without its message key)."""
    tag = RULES[rule].magic if deck == "magic" else RULES[rule].klayout
    assert tag, f"{rule} is not tagged for the {deck} deck in the rule table"
    return tag.split("@")[0]


def _cases() -> dict[str, tuple[tuple[str, ...], tuple[str, ...]]]:
    """Case name -> (structures drawn, structures one grid step under their rule)."""
    cases = {}
    for r in EDGE_RULES:
        key = r.replace(".", "")
        cases[f"{key}_at"] = ((r,), ())
        cases[f"{key}_under"] = ((r,), (r,))
        cases[f"all_{key}_under"] = (EDGE_RULES, (r,))
    cases["all_at"] = (EDGE_RULES, ())
    return cases


@pytest.fixture(scope="module")
def drc_results(tmp_path_factory):
    """Every case through both decks, two tool runs at a time (each on one thread)."""
    d = tmp_path_factory.mktemp("drc_edges")
    jobs = []
    for name, (present, under) in _cases().items():
        top = f"edge_{name}"
        gds = drc_edges.write(d / f"{top}.gds", top, present, under)
        jobs.append(("magic", name, lambda g=gds, t=top: magic_drc.drc(g, t, d / "magic" / t)))
        jobs.append(("klayout", name,
                     lambda g=gds, t=top: klayout_drc.drc(g, t, d / "klayout" / t, threads=1)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {(deck, name): pool.submit(fn) for deck, name, fn in jobs}
        res = {k: f.result() for k, f in futs.items()}
    for (deck, name), r in sorted(res.items()):
        print(f"{deck:8s} {name:16s} {r.summary()}")
    return res


@pytest.mark.parametrize("rule", EDGE_RULES)
@pytest.mark.parametrize("deck", DECKS)
def test_drc_structure_at_rule_is_clean(drc_results, deck, rule):
    r = drc_results[(deck, f"{rule.replace('.', '')}_at")]
    assert r.count == 0 and r.clean, r.summary()


@pytest.mark.parametrize("rule", EDGE_RULES)
@pytest.mark.parametrize("deck", DECKS)
def test_drc_structure_one_step_under_rule_fails_with_it(drc_results, deck, rule):
    r = drc_results[(deck, f"{rule.replace('.', '')}_under")]
    assert not r.clean, r.summary()
    assert set(r.by_rule) == {_deck_name(deck, rule)}, r.summary()


@pytest.mark.parametrize("deck", DECKS)
def test_drc_all_structures_at_rule_are_clean(drc_results, deck):
    r = drc_results[(deck, "all_at")]
    assert r.count == 0 and r.clean, r.summary()


@pytest.mark.parametrize("rule", EDGE_RULES)
@pytest.mark.parametrize("deck", DECKS)
def test_drc_all_structures_with_one_under_report_only_it(drc_results, deck, rule):
    """Several layers checked at once: only the structure under its rule is reported."""
    r = drc_results[(deck, f"all_{rule.replace('.', '')}_under")]
    assert r.by_rule == {_deck_name(deck, rule): r.count} and r.count > 0, r.summary()


@pytest.mark.parametrize("rule", EDGE_RULES)
@pytest.mark.parametrize("deck", DECKS)
def test_drc_rules_reported_do_not_depend_on_the_rest_of_the_cell(drc_results, deck, rule):
    """A structure under its rule is reported under the same rule names alone (where it spans
    the whole cell) and among the others. Magic counts error tiles, which other shapes split, so
    only the names are compared."""
    key = rule.replace(".", "")
    alone, among = drc_results[(deck, f"{key}_under")], drc_results[(deck, f"all_{key}_under")]
    assert set(alone.by_rule) == set(among.by_rule), (alone.summary(), among.summary())


# --- LVS: netgen's W tolerance ---------------------------------------------------------------

CELL = "inv_x1"
# how far from the real W, as a share of the tolerance: just outside and just inside it
OUTSIDE, INSIDE = 1.1, 0.9


@pytest.fixture(scope="module")
def inv_layout(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_edges")
    g = d / f"{CELL}.gds"
    cells.get(CELL).build().cell.write_gds(g)
    return extract.extract(g, CELL, d / "e", parasitics=False), d


def _lvs(inv_layout, name: str, edits: dict[str, float]):
    """LVS of the drawn cell against its schematic with the W of ``edits`` (instance -> factor
    on the tolerance, signed: +1.1 is 1.1 tolerances wider) changed; returns the result, the
    property errors netgen printed and the edited widths."""
    ex, d = inv_layout
    real = cells.get(CELL).cdl.read_text()
    devs = lvs_edges.devices(real)
    widths = {}
    for inst, share in edits.items():
        model, w = devs[inst]
        widths[inst] = w * (1 + share * lvs_edges.w_tolerance(model))
    sch = d / f"{CELL}_{name}.cdl"
    sch.write_text(lvs_edges.with_w(real, widths))
    r = lvs.lvs(ex.lvs_spice, CELL, sch, CELL, d / name)
    errs = lvs_edges.property_errors(d / name / "lvs.out")
    edited = lvs_edges.devices(sch.read_text())
    print(f"{name:24s} " + ", ".join(f"{i} W {devs[i][1]} -> {edited[i][1]}" for i in widths)
          + f": {r.summary()}" + "".join(f"\n    netgen: {e}" for e in errs))
    return r, errs, {i: edited[i] for i in widths}, devs


def _check_fails(r, errs, edited, devs):
    assert r.match and not r.clean and r.property_errors, r.summary()
    # netgen names exactly the edited devices, on W, with the edited value against the drawn one
    assert sorted((m, p) for m, p, *_ in errs) == sorted((model, "w") for model, _ in edited.values()), errs
    for model, w in edited.values():
        tol = lvs_edges.w_tolerance(model)
        e = next(e for e in errs if e[0] == model)
        assert e[3] == pytest.approx(w) and e[2] == pytest.approx(next(
            dw for m, dw in devs.values() if m == model))
        assert e[5] == pytest.approx(100 * tol) and e[4] > e[5], e


def _check_passes(r, errs, edited, devs):
    assert r.clean and not r.property_errors and not errs, (r.summary(), errs)


@pytest.mark.parametrize("where", ("outside", "inside"))
@pytest.mark.parametrize("side", ("wider", "narrower"))
@pytest.mark.parametrize("kind", ("nfet", "pfet"))
def test_lvs_one_w_at_the_tolerance(inv_layout, kind, side, where):
    """One device's W just outside netgen's tolerance is a property error; just inside matches."""
    real = cells.get(CELL).cdl.read_text()
    inst = lvs_edges.instance_of(real, kind)
    share = (OUTSIDE if where == "outside" else INSIDE) * (1 if side == "wider" else -1)
    r, errs, edited, devs = _lvs(inv_layout, f"{kind}_{side}_{where}", {inst: share})
    model, w = edited[inst]
    assert w != devs[inst][1]
    delta, tol = lvs_edges.netgen_delta(w, devs[inst][1]), lvs_edges.w_tolerance(model)
    if where == "outside":
        assert delta > tol
        _check_fails(r, errs, edited, devs)
    else:
        assert delta < tol
        _check_passes(r, errs, edited, devs)


def test_lvs_both_w_just_outside_tolerance_fail_each(inv_layout):
    """nFET wider and pFET narrower, both just outside: netgen reports both."""
    real = cells.get(CELL).cdl.read_text()
    n, p = lvs_edges.instance_of(real, "nfet"), lvs_edges.instance_of(real, "pfet")
    r, errs, edited, devs = _lvs(inv_layout, "both_out", {n: OUTSIDE, p: -OUTSIDE})
    _check_fails(r, errs, edited, devs)


def test_lvs_both_w_just_inside_tolerance_pass(inv_layout):
    real = cells.get(CELL).cdl.read_text()
    n, p = lvs_edges.instance_of(real, "nfet"), lvs_edges.instance_of(real, "pfet")
    r, errs, edited, devs = _lvs(inv_layout, "both_in", {n: INSIDE, p: -INSIDE})
    _check_passes(r, errs, edited, devs)


def test_lvs_one_w_outside_other_inside_fails_on_that_one(inv_layout):
    """nFET just outside, pFET just inside: only the nFET is reported."""
    real = cells.get(CELL).cdl.read_text()
    n, p = lvs_edges.instance_of(real, "nfet"), lvs_edges.instance_of(real, "pfet")
    r, errs, edited, devs = _lvs(inv_layout, "n_out_p_in", {n: -OUTSIDE, p: INSIDE})
    _check_fails(r, errs, {n: edited[n]}, devs)
