"""Benches on extracted netlists: logic against the Verilog model, DC tests for cells without
logic, ternary transfer and timing, and the comparison with the kit (characterization is
evtrit.charlib, its independent checker evtrit.libcheck)."""
