# ----------------------------------------------------------------------------
# cu_tap.tcl : plan of supplies alone with a settling time
# ----------------------------------------------------------------------------

plan cu_tap {
    supplies   {VDD power  VDDC power  VSS ground}
    settle_ns  2
}
