# ----------------------------------------------------------------------------
# base.tcl  Small cell table for tests/test_prims_matrix.tcl
# ----------------------------------------------------------------------------
# Each case of the test changes one line of this table.

set spread {
    w        {1 0.42}
    fingers  {1 2}
    dummies  {0 1}
}

#   type  w     l    fingers  dummies
set rows {
    nfet  1     1    1        0
    nfet  0.42  0.5  2        1
    pfet  1     2    2        1
    pfet  0.42  8    1        0
}

set pair_nets {
    plain  {gates {ga gb}   drains {da db}  source s     body b}
    ota    {gates {inn inp} drains {n1 n2}  source tail  body vss}
}
set mirror_nets {
    plain  {A {gate a drain a} B {gate a drain b}}
    ota    {M3 {gate n1 drain n1} M5 {gate n1 drain n5} M4 {gate n2 drain n2} M6 {gate n2 drain out}}
}

#   name            type  w       l       fingers       units       rows  nets
set pairs {
    aartil_pair_n2  nfet  2       1       2             2           2     plain
    aartil_pair_t   nfet  pair_w  pair_l  pair_fingers  pair_units  2     ota
}

#   name                type  w       l       fingers       units                  nets
set mirrors {
    aartil_mirror_1to2  pfet  2       1       2             {A 1 B 2}              plain
    aartil_mirror_t     pfet  load_w  load_l  load_fingers  {M3 2 M5 4 M4 2 M6 4}  ota
}
