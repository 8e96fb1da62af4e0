# ----------------------------------------------------------------------------
# cu_tapdecap_slice.tcl : characterisation plan of the VDDC filter slice
# ----------------------------------------------------------------------------

# The slice has no signal pins, so it gets a leakage session alone. VDDC is
# driven there as a supply at VDD's level, which leaves no current in the
# series PMOS. The sum drawn from VDD and VDDC is then the leakage that VDD
# alone feeds in the bank.
plan cu_tapdecap_slice {
    description  "cu_tapdecap_slice is the VDDC filter slice, an always-on series PMOS from VDD to VDDC with MOS decoupling from VDDC and from VDD to VSS, fifty-four Metal2 tracks wide."
    supplies     {VDD power  VDDC power  VSS ground}
}
