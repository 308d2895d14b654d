# Hand-written results for testing the spec checker (not measurements): every row at tt only,
# no Monte Carlo block.  Checked over the default corner set every per-corner row fails (ff and
# ss missing) and INL / DNL fail for the missing Monte Carlo as well; the area row passes.
figures:
  pout_fs: {corners: {tt-typ-typ: -2.1}}
  idd: {corners: {tt-typ-typ: 5.4}}
  inl: {corners: {tt-typ-typ: 0.12}}
  dnl: {corners: {tt-typ-typ: 0.08}}
  ampm: {corners: {tt-typ-typ: 2.0}}
  imbalance: {corners: {tt-typ-typ: 0.1}}
  phase_err: {corners: {tt-typ-typ: 1.0}}
  s22: {corners: {tt-typ-typ: -14.0}}
  hd2: {corners: {tt-typ-typ: -32.0}}
  area: {corners: {layout: 0.41}}
