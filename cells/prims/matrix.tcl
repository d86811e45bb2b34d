# ----------------------------------------------------------------------------
# matrix.tcl  Primitive cells of the regression set
# ----------------------------------------------------------------------------
# Read by cells/prims/cells.tcl. Widths and lengths are in um.

# ----------------------------------------------------------------------------
# Rows of aartil::mos, each in its own ring
# ----------------------------------------------------------------------------

# values that the rows of each type must cover
set spread {
    w        {0.42 1 7.5 20}
    l        {0.5 2 8}
    fingers  {1 2 8}
    dummies  {0 1}
}

# w is the finger width; dummies need an even finger count
#   type  w     l    fingers  dummies
set rows {
    nfet  0.42  0.5  1        0
    nfet  0.42  8    8        1
    nfet  1     2    2        1
    nfet  1     0.5  8        0
    nfet  7.5   8    1        0
    nfet  7.5   2    8        1
    nfet  20    0.5  2        0
    nfet  20    8    2        1
    pfet  0.42  2    2        1
    pfet  0.42  0.5  8        0
    pfet  1     8    1        0
    pfet  1     2    8        1
    pfet  7.5   0.5  8        1
    pfet  7.5   2    1        0
    pfet  20    8    8        1
    pfet  20    2    2        0
}

# ----------------------------------------------------------------------------
# Pairs of aartil::pair and mirrors of aartil::mirror
# ----------------------------------------------------------------------------

set pair_nets {}
set mirror_nets {}
set pairs {}
set mirrors {}
