# The whole OpenROAD part of the block flow in one session:
#   openroad -exit -no_init flow/openroad/flow.tcl   (environment: see common.tcl)
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/floorplan.tcl
source $here/taps.tcl
source $here/pdn.tcl
source $here/place.tcl
source $here/vmid.tcl
source $here/route.tcl
source $here/finish.tcl
