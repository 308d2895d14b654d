# Dutile specification table: the figures a tile is signed off on, each with its limit.
# At 2.5 GHz LO and 1.2 V; corners tt/ff/ss (cornerMOSlv) with typ/bcs/wcs (cornerCAP, cornerRES).
# Fixed after milestone 1 (issue 2): tests/test_spec.py pins every limit. A limit never changes
# and is never eased; each row holds one `limit`, the specification's.
# How `dutile spec-check` (dutile/spec.py) judges a row:
#   per          corner: a value at every corner of the set checked; layout: one value of the
#                finished GDS, under the corner name `layout`
#   monte_carlo  true where the condition names Monte Carlo: the results need the Monte Carlo
#                block, and both its mean + 3 sigma and its worst run are held against the limit
#   magnitude    true where the figure is a magnitude (|x|, max - min): the magnitude is judged
#                and a negative value fails
#   resolution   the last reported digit, in the unit (the checker prints values to it)
version: 1
figures:
  - id: pout_fs
    figure: Output at full code
    unit: dBm
    sense: min            # measured must be >= limit
    limit: -3.0
    per: corner
    monte_carlo: false
    magnitude: false
    resolution: 0.01
    condition: into 50 ohm, full code, every corner of the set
    reason: limit kept (hand analysis shows -2 dBm at typical with spiral Q = 10)
  - id: idd
    figure: Supply current
    unit: mA
    sense: max
    limit: 6.0
    per: corner
    monte_carlo: false
    magnitude: false
    resolution: 0.01
    condition: >-
      whole tile on 1.2 V (DAC, latches, gate drivers, bias), worst over codes, every corner; the
      LO/LOB inputs are driven by the transmitter's phase path, whose buffers charge the tile's LO
      input capacitance (datasheet row "LO/LOB input load", reported beside)
    reason: limit kept
  - id: inl
    figure: Amplitude INL at 6 bits
    unit: LSB
    sense: max
    limit: 0.5
    per: corner
    monte_carlo: true
    magnitude: true
    resolution: 0.001
    condition: best-fit line, every corner and every Monte Carlo run
    reason: limit kept
  - id: dnl
    figure: Amplitude DNL at 6 bits
    unit: LSB
    sense: max
    limit: 0.5
    per: corner
    monte_carlo: true
    magnitude: true
    resolution: 0.001
    condition: every corner and every Monte Carlo run
    reason: limit kept
  - id: ampm
    figure: AM-PM over codes
    unit: deg
    sense: max
    limit: 5.0
    per: corner
    monte_carlo: false
    magnitude: true
    resolution: 0.01
    condition: max - min output phase over codes 1..full, every corner
    reason: limit kept
  - id: imbalance
    figure: Balun amplitude imbalance
    unit: dB
    sense: max
    limit: 0.5
    per: corner
    monte_carlo: false
    magnitude: true
    resolution: 0.001
    condition: >-
      between the two inputs' paths at the LO, every cap/res corner, with the balun's ports
      terminated in their design impedances (rdiff/2 per input, rload at the output: the standard
      balun characterisation, dutile/balun/bench.py imb_db).  The same two paths under the DAC's
      current drive (imb_cd_db) measure the common-mode rejection at the LO; reported beside.
    reason: >-
      Limit kept. The plain lattice balun cannot hold it over the MIM corners (cornerCAP.lib
      scales the MIM density by 0.9/1.1; dutile hand: about 1.2-1.4 dB at either cap corner); the
      balun therefore makes arm N a high-pass T whose transfer depends to first order on its
      inductor only, like arm P (dutile/balun/design.py), so both arms track the spirals.
  - id: phase_err
    figure: Balun phase error
    unit: deg
    sense: max
    limit: 5.0
    per: corner
    monte_carlo: false
    magnitude: true
    resolution: 0.01
    condition: >-
      deviation from 180 deg between the two inputs' paths at the LO, every cap/res corner, ports
      terminated as for the imbalance row (phase_err; the current-drive figure reported beside)
    reason: limit kept
  - id: s22
    figure: S22
    unit: dB
    sense: max
    limit: -10.0
    per: corner
    monte_carlo: false
    magnitude: false
    resolution: 0.01
    condition: at the RF output, LO frequency, DAC at mid and full code, every corner
    reason: limit kept (met by an rppd back-termination across the DAC outputs)
  - id: hd2
    figure: Second harmonic
    unit: dBc
    sense: max
    limit: -25.0
    per: corner
    monte_carlo: false
    magnitude: false
    resolution: 0.01
    condition: at the RF output, full code and worst over codes, every corner
    reason: limit kept
  - id: area
    figure: Tile area
    unit: mm2
    sense: max
    limit: 0.6
    per: layout
    monte_carlo: false
    magnitude: false
    resolution: 0.0001
    condition: GDS bounding box of the finished tile
    reason: limit kept

# Bench limits (issue 14): checks of one mechanism behind a row of the table above, not rows of
# the table itself.  Each names the row it serves; its limit is fixed like the rows' and never
# eased.  tests/test_spec.py pins them; spec/unmet.yaml may list them by id.
benches:
  - id: weight_phase
    figure: Phase of each binary cell alone against one unary cell alone
    unit: deg
    sense: max
    limit: 1.0
    magnitude: true
    serves: ampm
    condition: >-
      |phase(code 2^i) - phase(code 2^lsb)| for every binary weight 2^i (i < lsb), each cell alone
      on, the extracted array with its balun, settled benches, every corner
    source: issue 14
  - id: unary_drift
    figure: Phase drift over the unary codes
    unit: deg
    sense: max
    limit: 2.0
    magnitude: true
    serves: ampm
    condition: >-
      output phase max - min over the characterised codes from one unary cell to full scale
      (codes >= 2^lsb), the extracted array with its balun, settled benches, every corner
    source: issue 14
  - id: swing_split
    figure: Swing split of the two DAC outputs on the balun
    unit: dB
    sense: max
    limit: 1.0
    magnitude: true
    serves: hd2
    condition: >-
      |20 log10 |v(OUTP)/v(OUTN)|| under a differential drive of the balun's view at the corner's
      cap/res pair, the DAC's output admittance at its inputs (dutile/balun/bench.py swing_ratio):
      an unequal split puts one output's trough below the switch's headroom
    source: "the balun loop's design target, dutile/balun/optimize.py SWING_TOL_DB"
  - id: compliance_headroom
    figure: Headroom of the unit source below the switch tail
    unit: V
    sense: min
    limit: 0.0
    magnitude: false
    serves: inl
    condition: >-
      switch tail at ss (the hand analysis's switch headroom bench of the switch the build draws,
      dutile.hand.switch_headroom) less 30 mV for the dip of the tail node at the LO crossing
      (dutile/unitcell/benches.py TAIL_DIP), less the unit source's compliance (the lowest output
      voltage where its current is 1 % below its saturated line) at the corner: below it the unit
      current leaves its 1 % band at the operating point
    source: "the unit-cell datasheet's compliance row (issue 35)"
