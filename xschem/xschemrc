# =============================================================================
# xschemrc    xschem setup for the sidelatch schematics
# =============================================================================

# -----------------------------------------------------------------------------
# Kit setup
# -----------------------------------------------------------------------------
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
set kit_rcfile $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file exists $kit_rcfile]} {
  puts stderr "xschemrc: kit xschem setup not found: $kit_rcfile"
  exit 1
}
source $kit_rcfile

# -----------------------------------------------------------------------------
# Project symbols
# -----------------------------------------------------------------------------
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set XSCHEM_START_WINDOW {}
