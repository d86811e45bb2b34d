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

# Here w is the width of a unit, drawn as fingers of equal width, and units
# of a pair are per side. A size of cells/aartil_ota/sizes.tcl may stand in
# place of a number. A mirror's source and body are vss for nfet and vdd for
# pfet.

# gates, drains, source and body of each side
set pair_nets {
    plain  {gates {ga gb}   drains {da db}  source s     body b}
    ota    {gates {inn inp} drains {n1 n2}  source tail  body vss}
}

# gate and drain of each mirror device
set mirror_nets {
    plain  {A {gate a drain a} B {gate a drain b}}
    ota    {M3 {gate n1 drain n1} M5 {gate n1 drain n5} M4 {gate n2 drain n2} M6 {gate n2 drain out}}
}

#   name            type  w       l       fingers       units       rows  nets
set pairs {
    aartil_pair_n2  nfet  2       1       2             2           2     plain
    aartil_pair_p8  pfet  1       0.5     1             8           4     plain
    aartil_pair_t   nfet  pair_w  pair_l  pair_fingers  pair_units  2     ota
}

# The OTA's pmos group takes the committed sizes, and odd load counts give
# it a centre dummy.
#   name                    type  w       l       fingers       units                                                          nets
set mirrors {
    aartil_mirror_1to1      nfet  2       1       2             {A 2 B 2}                                                      plain
    aartil_mirror_1to2      pfet  2       1       2             {A 1 B 2}                                                      plain
    aartil_mirror_1to6      nfet  2       2       2             {A 1 B 6}                                                      plain
    aartil_mirror_ota_pmos  pfet  load_w  load_l  load_fingers  {M3 load_units M5 mirror_units M4 load_units M6 mirror_units}  ota
    aartil_mirror_t         pfet  load_w  load_l  load_fingers  {M3 2 M5 4 M4 2 M6 4}                                          ota
}
