# KIT SETTINGS
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}

# Force PDK even when the shell exports another kit, because the kit rc reads
# env(PDK) for its own paths and only loads its DRC and menu helpers when it exists.
set env(PDK) ihp-sg13g2
set project_symbol_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :$project_symbol_dir

# TEMPORARY FILES
# xschem ignores TMPDIR and draws its web and undo dir names in /tmp from a
# sequence that runs started together share, so parallel runs collide and crash
# at exit. Every batch run gets its own TMPDIR to avoid this.
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
  set XSCHEM_TMP_DIR $env(TMPDIR)
}
