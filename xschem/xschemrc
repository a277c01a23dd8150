# ----------------------------------------------------------------------
# xschemrc  xschem start-up file of the haus cells
# ----------------------------------------------------------------------

# Kit symbols and settings
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
  set kit_xschemrc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc
} else {
  set kit_xschemrc $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
}
source $kit_xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
