"""Unit current source family of the DAC array (issue 5): cascoded sg13_lv_nmos unit source,
dummy, edge and corner cells.  sizing.size_unit(iunit, bits) is the entry point for the hand
analysis; stage.run(spec, out) is the `unitcell` build stage.  See docs/unitcell.md."""
