"""Characterization (NLDM timing, internal power, input capacitance, leakage) of every row cell on
its Magic-extracted netlist with parasitics, one ngspice session per cell and corner.

Why our own and not lctime: lctime recognises the cell function from the transistor network and
knows one supply and one ground; our cells have a third supply (VMID, an isolated well and a
real rail for ternary cells), ternary pins and sub-rail pins, and a model-derived function.

How one session works (``combinational.deck``): the netlist holds one copy of the extracted
cell per group (below), each with its own input sources, its own VDD and VMID sources and its
own loads. The .control block first sets the first copy to every input state and runs ``op``
(leakage and static power), then, for every table point, alters the input ramps and the loads
and runs one ``tran``; the waveforms are written with ``wrdata`` and measured in Python
(``combinational.measure``). The models load once.

One module per concern (the independent checker, evtrit.libcheck, imports none of them):
  grid.py          the index grids and limits of every library (identical at every corner)
  plan.py          what the Verilog model says: arcs (groups), timing senses, functions
  waves.py         waveform arithmetic on wrdata columns (crossing, integral, value at)
  ngspice.py       the canonical netlist (of flow.extracted), the interactive ngspice session
  delay.py         delay and transition of one edge
  power.py         static power per state and internal energy of one edge (pass-gate edges)
  capacitance.py   pin capacitance from the input's charge
  leakage.py       leakage per state (every source), cells without logic
  limits.py        max_capacitance
  combinational.py the deck and the measurement of combinational cells
  sequential.py    flip-flops: state leakage, CLK->Q, the CLK and D pins' energy
  constraints.py   setup and hold (the bracketed search)
  run.py           one cell at every corner, the pool, the Liberty files, the command line

Stimulus and measurement (the convention, also printed in every Liberty header):
* Arcs come from the Verilog model (bench/model.py, Icarus). For an input pin, a side-input
  vector and a pair of input levels {a, b} (binary: {0, 1}; ternary: {T, 0}, {0, +1}, {T, +1})
  for which some output changes, one "group" (a copy of the cell) is driven a -> b, then b -> a.
* The input is a linear ramp between the two levels; its slew (the table's index) is the time
  from 20% to 80% of that transition's own swing, so the full ramp lasts slew / 0.6.
* Delay: from 50% of the input transition's swing to 50% of the output transition's swing.
  Transition: 20% to 80% of the output transition's swing. Binary pins: the usual 50% / 20-80%
  of the rail. Ternary pins: T<->+1 at VDD/2, T<->0 at VDD/4, 0<->+1 at 3VDD/4. A sub-rail
  pin (CellDef.pin_rails, e.g. a level shifter's VSS..VMID input) swings between its rails.
* A table (cell_rise, rise_transition, ...) is the worst (largest) value over every measured
  transition of that direction (output rising: T->0, 0->+1, T->+1) and every sensitizing
  side-input vector.
* Simulation: gear integration, reltol 1e-4, trtol 0.5, gmin 1e-15; largest time step 20 ps
  at tt and 27 ps at ss whatever the window. Each input edge has a window (half period) of 6 ns
  at tt and 8 ns at ss (4x for cells with a ternary or sub-rail pin), doubled until every output
  has settled within 1% of its swing before the next edge.
* Internal energy of a transition (rise_power / fall_power, pJ): the energy delivered by the
  copy's sources - VDD, VMID and the inputs held constant (a side input is a rail for the cell:
  tclamp0's A charges the load when EN releases the clamp), not the switching input - from just
  before the input ramp begins until the next edge (by then the output has settled within 1% of
  its swing, else the window is doubled), minus the static power of those sources at the
  operating point (op) of the input state before the edge up to the input's 50% point, and of
  the state after it from there on, minus the energy the load took from the source of the
  final level, C * (V_end - V_start) * V_final (binary rise: about C*VDD^2; fall: 0), V_end the
  output at the window's end (the < 1% still to come is outside both terms).
  Pass-gate edges (tgate A -> Y, tclamp0 A -> Y): the switching input's driver charges the load
  through the channel, so nothing is subtracted for the load; power tools count that energy as
  the output net's switching power. An edge is a pass-gate edge when the switching input
  delivers more than 80% of the extra load charge from the smallest to the largest load (less
  than 20%: the cell's sources do; between: the characterization stops). The pass-gate edges
  are listed in a comment in the internal_power group.
* Input capacitance: the charge from the input source over an edge / the input swing, at the
  smallest load, averaged over the slews and groups (rise and fall separately); pin
  capacitance is their mean. A pin with no arc (an enable whose effect is high impedance) gets
  one group of its own for its capacitance.
* Leakage: ``op`` with gmin 1e-15 for every input state; the power dissipated in the cell,
  -sum(V_s * I_s) over every source connected to it: VDD, VMID and the input drivers (a
  clamp's input delivers power into VMID). A value below 0 (numerical floor, a few 1e-6 nW)
  is written as 0. cell_leakage_power is the mean over the states.
* max_capacitance: the load at which the worst output transition at the largest input slew
  reaches default_max_transition (1.5 ns), linear between table loads, clamped to the table:
  at most the largest load, and the smallest load if the limit is passed even there.
* Function: from the model; an input always driven as the complement of another (ls_dcvs:
  B = !A) is not a variable of the function, which is written in the true pin, and the cell
  carries pin_opposite.

Sequential cells (dff_x1: D, CLK -> Q on the rising edge of CLK), one interactive ngspice
(pipe mode) per corner with two copies of the cell; Python drives the runs (``characterize_seq``):
* State: a copy starts with CLK low and Q chosen by a .nodeset (the slave holds it). The
  measured rising CLK edge begins H after time 0 and CLK stays high for H (H = 6 ns at tt,
  8 ns at ss); largest time step as above.
* CLK -> Q (timing_type rising_edge, timing_sense non_unate): D changes H/2 before the edge
  (50% to 50%); delay from CLK 50% to Q 50%, transition Q 20-80%, over the slew (of CLK) and
  load grids of the other cells. Internal energy of the arc: as above, minus the energy of the
  same clock edge with D = Q (the CLK pin's own internal energy), so that the two add up.
* CLK and D internal energy (tables over the pin's own transition): supply energy over the edge
  minus the static power of the states before and after it (their leakage runs); CLK with D = Q (Q does not change), mean of Q = 0 and Q = 1; D with CLK low (the
  master follows D, Q does not change). Their capacitance: charge over the same edges / swing.
* Setup and hold (setup_rising, hold_rising; rise_constraint / fall_constraint for D rising /
  falling; index_1 = D transition, index_2 = CLK transition, both 0.01, 0.2, 1.2 ns; Q load
  0.0025 pF): a separation s between the 50% points of D and CLK passes if Q completes its
  transition (crosses 50% once and ends within 10% of the swing of its new level) with a
  CLK->Q delay at most 10% above the delay with s = H/2. Setup: D changes s before the edge and
  Q must take the new D; hold: D changes s after the edge and Q must take the old D. The table
  holds the smallest passing s (negative if D may change on the other side of the edge),
  found by a bracketed search on [-H/2, H/2] (bisection, then regula falsi with the Illinois
  step once both ends have a delay) down to 2 ps; the passing end is written.
* Leakage of each state (D, CLK, Q: all 8 reachable): the copy is brought to the state (from
  D = Q, a clock edge if CLK = 1, then D), left 1 ms at rest, and the currents of the supplies
  and of the D and CLK drivers are read at the end (an op cannot choose the state of a latch);
  they must have settled to 1%. The supplies' part is the static power of the energy tables.
* Every cell (combinational and sequential) is simulated on its extracted netlist with the elements in a canonical order (Magic's order
  varies between extractions and would move the last printed digit).
* ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }, Q function "IQ". Minimum pulse
  widths are not characterized.
"""


class CharError(RuntimeError):
    """A characterization that cannot give a right table (never settles, an ambiguous edge)."""


class Unsettled(CharError):
    """An output that has not settled in the window: the caller doubles the window."""
