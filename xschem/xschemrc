# ------------------------------------------------------------------------------
# xschemrc    kit xschemrc plus the project schematics
# ------------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "hokvane xschemrc: PDK_ROOT is not set"
}

# PDK is forced to SG13G2, because a value left over from another kit would
# steer the kit's xschemrc to that kit.
set env(PDK) ihp-sg13g2

# PWD is set when missing, because the kit's xschemrc reads it and a
# non-interactive shell may not export it.
if {![info exists env(PWD)]} { set env(PWD) [pwd] }

set HOKVANE_XSCHEM_DIR [file dirname [file normalize [info script]]]

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$HOKVANE_XSCHEM_DIR
append XSCHEM_LIBRARY_PATH :[file normalize $HOKVANE_XSCHEM_DIR/../benches]
