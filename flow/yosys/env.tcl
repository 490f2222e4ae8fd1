# evtrit: the one way the Yosys scripts (synth.tcl, equiv.tcl) read their inputs: a variable that
# is missing or empty stops the script with EVTRIT_ERROR and exit code 2.
proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "EVTRIT_ERROR missing environment variable $name"
    exit 2
  }
  return $::env($name)
}
