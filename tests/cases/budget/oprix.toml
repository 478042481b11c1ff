[library]
cells = ["oprix_dcvsl__ao21_1", "oprix_dcvsl__and2_1", "oprix_dcvsl__xnor2_1", "oprix_dcvsl__d2s_1"]
