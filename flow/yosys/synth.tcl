# evtrit: synthesize an RTL design onto our Liberty (plain binary cells only), as a flat
# structural netlist the block flow (evtrit.block) reads: scalar ports (req_msg_0), no
# brackets in names, no `assign`, only library cells.
#   yosys -c flow/yosys/synth.tcl      (environment:)
#   EVTRIT_RTL          Verilog source file(s), space-separated
#   EVTRIT_TOP          top module
#   EVTRIT_LIB          Liberty to map onto (lib/evtrit__tt_025C_1v80.lib)
#   EVTRIT_NETLIST_OUT  netlist written (to a temporary name, renamed when complete)
# (evtrit.routebench sets these and passes no other EVTRIT_ variable of the caller's environment)
yosys -import

source [file join [file dirname [info script]] env.tcl]
set rtl  [need_env EVTRIT_RTL]
set top  [need_env EVTRIT_TOP]
set lib  [need_env EVTRIT_LIB]
set out  [need_env EVTRIT_NETLIST_OUT]
# cells (globs) the mapper must not use: every cell that is not plain binary logic (ternary,
# shifters, transmission gate, clamp, physical)
set dont_use {sti sti_subrail nti pti tclamp0 tiemid ls_* tgate iso_clamplo
              tap_* fill_* decap}
# abc hangs with a long TMPDIR (and TERM unset or dumb): keep its temporary files short-named
set ::env(TMPDIR) /tmp
set du {}
foreach c $dont_use { lappend du -dont_use $c }

foreach f $rtl { read_verilog -defer $f }
read_liberty -lib $lib
synth -top $top -flatten
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
opt_clean
hilomap -hicell tiehi Y -locell tielo Y
splitnets -ports -format _
# internal names become private (_123_ in the netlist); the ports keep theirs
yosys rename -hide w:* c:*
opt_clean -purge
# a port joined to another port or net would be an `assign`: a buffer instead
insbuf -buf buf_x4 A Y
opt_clean -purge
check -assert
# only library cells left (no unmapped latch, flop or gate; $scopeinfo is not written)
select -assert-none {t:$*} {t:$scopeinfo} %d
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out.tmp
file rename -force $out.tmp $out
