# ----------------------------------------------------------------------------
# cu_tap.tcl : plan of supplies alone that names a clock
# ----------------------------------------------------------------------------

plan cu_tap {
    supplies  {VDD power  VDDC power  VSS ground}
    clock     VDDC
}
