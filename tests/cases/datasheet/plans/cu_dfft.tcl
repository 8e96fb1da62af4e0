# ----------------------------------------------------------------------------
# cu_dfft.tcl : plan of the datasheet's test flip-flop
# ----------------------------------------------------------------------------

plan cu_dfft {
    description  "cu_dfft is a test cell of two flip-flops on one clock."
    supplies     {VDD power  VSS ground}
}
