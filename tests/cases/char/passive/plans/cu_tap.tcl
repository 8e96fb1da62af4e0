# ----------------------------------------------------------------------------
# cu_tap.tcl : test plan of a cell with supplies alone
# ----------------------------------------------------------------------------

plan cu_tap {
    description  "cu_tap is a test slice of supplies alone."
    supplies     {VDD power  VDDC power  VSS ground}
}
