"""evtrit.libcheck: an independent checker of the Liberty files (spec, Targets: Liberty).

Modules, one concept each: ``reader`` (Liberty -> Python data, via liberty-parser), ``decks``
(corner header from the Liberty, extracted cell, ngspice runs), ``static`` (each pin's levels as
the cell's schematic states them; the legal states and their DC operating points: leakage, static
power, output levels, three-state outputs, the sensitizing groups and timing senses),
``combinational`` (transient copies and measurements),
``sequential`` (the flip-flop: CLK -> Q, pin energies, setup/hold tests, leakage states),
``steps`` (the flip-flop's logic over a sequence of D and CLK steps),
``measure`` (batches and scheduling),
``compare`` (records against a Liberty, the tolerance table), ``declared`` (what the Liberty
states beside its tables: functions, three-state, the flip-flop's group, pins, supplies, the
header), ``cli``.
Nothing is imported from evtrit.bench, evtrit.views.liberty or evtrit.verify.spice.
"""
