A document may name files of the repository and the kit's or the flow's folders by their
variables; each line below says whether the check of the paths must catch it.

Benches (scratch, not in the repo): `/work/scratch/ternary/bench.py`. (must be caught)
Notes in `~/notes/ternary.md`. (must be caught)
The product description, `../shared/spec.md`. (must be caught)
The benches: `src/evtrit/bench/char_ls.py`. (must be caught)
The wrappers `src/evtrit/verify/{spice,nope}.py`. (must be caught)
The benches: `src/evtrit/bench/ternary.py`. (must pass)
The wrappers `src/evtrit/verify/{spice,lvs}.py`. (must pass)
Per-cell tables: `reports/sim/<cell>.sim.md`. (must pass)
The kit's deck, `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`. (must pass)
The test `tests/test_foundation.py::test_row_edge_template`. (must pass)
