* Cross-check deck (tests/test_crosscheck.py): the tile's extracted array and extracted balun at
* full code, driven by this deck's own ideal bench sources, run a fixed count of LO periods.
* Written from the views' own .subckt lines; it shares nothing with dutile/characterise/benches.py.
* $title
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.lib cornerRES.lib $res
.include $array_file
.include $balun_file
* the tile's 1.2 V supply (array VDD pin and balun centre tap): its current is the supply figure
VSUP nsup 0 1.2
* the reference current from a 1.2 V source of its own (reported apart)
VREFSUP nrefsup 0 1.2
IREFIN nrefsup nref $iref
* every enable pin high (full code), from a source of its own
VENABLE nen 0 1.2
* LO and LOB: 1.2 V square waves, 20 ps edges, LO rising at t = 0 (LOB its complement)
VLOCK nlo 0 PULSE(0 1.2 0 20p 20p $half_flat $period)
VLOBCK nlob 0 PULSE(1.2 0 0 20p 20p $half_flat $period)
XDAC $dac_nodes $array_top
XBAL $balun_nodes $balun_top
RLOAD nrf 0 $rload
.control
set wr_singlescale
option numdgt=10
tran $tstep $tstop $tsave $tstep
wrdata $out v(nrf) v(nlo) i(vsup) i(vrefsup)
rusage time
.endc
.end
