# Hand-written results for testing the spec checker (not measurements).
figures:
  pout_fs: {corners: {tt-typ-typ: -2.1, ff-bcs-bcs: -1.9, ss-wcs-wcs: -2.6}}
  idd: {corners: {tt-typ-typ: 5.4, ff-bcs-bcs: 5.7, ss-wcs-wcs: 5.2}}
  inl: {corners: {tt-typ-typ: 0.12, ff-bcs-bcs: 0.14, ss-wcs-wcs: 0.11}, mc: {n: 60, mean: 0.15, sigma: 0.04, worst: 0.31}}
  dnl: {corners: {tt-typ-typ: 0.08, ff-bcs-bcs: 0.09, ss-wcs-wcs: 0.07}, mc: {n: 60, mean: 0.1, sigma: 0.03, worst: 0.22}}
  ampm: {corners: {tt-typ-typ: 2.0, ff-bcs-bcs: 2.4, ss-wcs-wcs: 3.1}}
  imbalance: {corners: {tt-typ-typ: 0.1, ff-bcs-bcs: 0.3, ss-wcs-wcs: 0.35}}
  phase_err: {corners: {tt-typ-typ: 1.0, ff-bcs-bcs: 2.5, ss-wcs-wcs: 3.0}}
  s22: {corners: {tt-typ-typ: -14.0, ff-bcs-bcs: -12.5, ss-wcs-wcs: -11.0}}
  hd2: {corners: {tt-typ-typ: -32.0, ff-bcs-bcs: -30.0, ss-wcs-wcs: -28.0}}
  area: {corners: {layout: 0.41}}
