"""evtrit.libcheck: an independent checker of the Liberty files (issue 11).

Modules, one concept each: ``reader`` (Liberty -> Python data, via liberty-parser), ``decks``
(corner header from the Liberty, extracted cell, ngspice runs), ``combinational`` (copies and
measurements of a combinational cell; DC operating points decide the sensitizing states, output
levels, three-state outputs and timing senses), ``sequential`` (the flip-flop: CLK -> Q, pin
energies, setup/hold tests, leakage states), ``measure`` (batches and scheduling),
``compare`` (records against a Liberty, the tolerance table), ``cli``.
Nothing is imported from evtrit.bench, evtrit.views.liberty or evtrit.verify.spice.
"""
