# xschem setup for the AUCRO leaf cells

# kit setup
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: error: PDK_ROOT is not set"
  exit 1
}
set ::env(PDK) sky130A
set kit_rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
if {![file readable $kit_rcfile]} {
  puts stderr "xschemrc: error: $kit_rcfile not found"
  exit 1
}
source $kit_rcfile

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist settings
# top_is_subckt writes the top cell as .subckt/.ends. split_files drops the
# final .end, so that several cell netlists can be included in one deck.
set top_is_subckt 1
set split_files 1

# The kit opens a waveform viewer socket on port 2022. Batch netlisting has
# no use for it, and parallel runs would compete for the port.
set bespice_listen_port {}
