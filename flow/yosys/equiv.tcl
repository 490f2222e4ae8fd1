# evtrit: a bounded proof that a synthesized netlist computes its RTL (the library's functions,
# as the synthesizer read them from the Liberty, against the cells' own Verilog models).
#   yosys -c flow/yosys/equiv.tcl      (environment:)
#   EVTRIT_RTL      Verilog source file(s) of the design, space-separated
#   EVTRIT_TOP      top module
#   EVTRIT_NETLIST  the synthesized netlist (flow/yosys/synth.tcl)
#   EVTRIT_MODELS   the Verilog models of the cells it instantiates, space-separated
#   EVTRIT_DEPTH    clock cycles of the proof
# gold: the RTL (proc, flattened, its ports split as synth.tcl splits them); gate: the netlist
# with the models flattened in. The miter's outputs must agree in every cycle of every input
# sequence of EVTRIT_DEPTH cycles (a reset among them or not) from an unknown state (x where the
# RTL has not set a register: an output that is x in the RTL is not compared). Prints
# EVTRIT_EQUIV_PASS, or the solver's counterexample and an error.
yosys -import

source [file join [file dirname [info script]] env.tcl]
set rtl     [need_env EVTRIT_RTL]
set top     [need_env EVTRIT_TOP]
set netlist [need_env EVTRIT_NETLIST]
set models  [need_env EVTRIT_MODELS]
set depth   [need_env EVTRIT_DEPTH]

foreach f $rtl { read_verilog -defer $f }
hierarchy -top $top
yosys proc
flatten
opt_clean
splitnets -ports -format _
yosys rename $top evtrit_gold
read_verilog $netlist
foreach f $models { read_verilog $f }
yosys proc
flatten $top
yosys rename $top evtrit_gate
opt_clean
miter -equiv -flatten -make_assert -ignore_gold_x evtrit_gold evtrit_gate evtrit_miter
hierarchy -top evtrit_miter
sat -verify -prove-asserts -seq $depth -set-init-undef -set-def-inputs -enable_undef \
    -show-inputs -show-outputs evtrit_miter
puts "EVTRIT_EQUIV_PASS depth $depth"
