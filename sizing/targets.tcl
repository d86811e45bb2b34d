# ----------------------------------------------------------------------------
# targets.tcl  Sizing targets and search space of aartil_ota
# ----------------------------------------------------------------------------
# The limits themselves are read from signoff/ota.limits.toml. Lengths and
# widths are in um, currents in A.

# bench conditions
set target(bias_current)    2e-6

# Rows and the points where the search judges each, those where a row has
# been worst, as a corner and, for a row held at input levels, the level.
# The points that the search hands on are judged again at every corner and
# level of the row. The offset is sized to 2.5 mV sigma, under the 3 mV
# limit, so that a 40-sample sigma stays below 3 mV with about 95 %
# probability.
set target(rows) {
    gain    {{ff_3v6_125 vcm=1.3} {ss_3v0_125 vcm=2.3} {ss_3v6_125 vcm=1.3}}
    ugf     {{fs_3v0_125 vcm=1.3} {ss_3v0_125 vcm=1.3} {sf_3v0_125 vcm=1.3}}
    pm      {{sf_3v0_m40 vcm=2.3} {ss_3v0_m40 vcm=2.3} {sf_3v6_m40 vcm=2.3}}
    idd     {{ff_3v6_125 vcm=2.3} {fs_3v6_m40 vcm=2.3}}
    offset  {tt_3v0_m40 tt_3v0_125}
}
set target(offset_sigma)    2.5

# kit mismatch, threshold sigma of one device times sqrt(W L), in mV um
set target(avt_nfet)        8.2
set target(avt_pfet)        12.0

# ----------------------------------------------------------------------------
# Search space
# ----------------------------------------------------------------------------

# B as load units to mirror units; only even mirror counts are drawable
# until aartil::mirror places a centre dummy
set search(ratios) {
    {2 2} {3 4} {2 3} {4 6} {1 2} {2 4} {2 5} {4 10} {1 3} {2 6}
}

# bias diode and tail, two fingers of 1 um per unit; even tail counts. A
# pair of B and tail count is left out when its nominal supply current,
# bias_current (1 + tail_units (1 + B)), is over the idd limit.
set search(bias_w)          2
set search(bias_l)          2
set search(tail_units)      {4 6 8 10}

# input pair, one finger per unit, units a multiple of 4 for ABBA
set search(pair_w)          {7.5}
set search(pair_l)          {1 1.5 2 3}
set search(pair_units)      {4 8 12 16}

# pmos loads and mirrors, two fingers per unit
set search(load_fw)         {1 2 4}
set search(load_l)          {1 1.5 2 2.5 3 4}

# nmos mirror, two fingers per unit, as finger width and unit count
set search(sink)            {{1 1} {2 1} {4 1} {4 2}}
set search(sink_l)          {1 1.5 2 2.5 3 4}

# fixed parts of every point
set fixed(pair_fingers)     1
set fixed(load_fingers)     2
set fixed(sink_fingers)     2
set fixed(bias_fingers)     2
set fixed(bias_units)       1

# search bookkeeping: the ratios are shared among parts, one process
# each; the bound keeps points within slack of the best, and each ratio
# hands on those within window of its best, at most kept
set search(parts)           4
set search(slack)           0.01
set search(window)          0.03
set search(kept)            200

# drawable points within tie of the best drawable margin count as tied,
# and the one of least row area is taken
set search(tie)             0.005
