# hand targets: the project's rows and a search space of a few points

set target(bias_current)    2e-6
set target(rows) {
    gain    {ff_3v6_125}
    ugf     {sf_3v0_125 ss_3v0_125}
    pm      {ss_3v0_m40}
    idd     {fs_3v6_m40}
    offset  {tt_3v0_m40 tt_3v0_125}
}
set target(offset_sigma)    2.5
set target(avt_nfet)        8.2
set target(avt_pfet)        12.0

set search(ratios)          {{1 2} {2 3} {2 4}}
set search(bias_w)          2
set search(bias_l)          2
set search(tail_units)      {6 8}
set search(pair_w)          {7.5}
set search(pair_l)          {1}
set search(pair_units)      {4}
set search(load_fw)         {1}
set search(load_l)          {1}
set search(sink)            {{1 1}}
set search(sink_l)          {1}

set fixed(pair_fingers)     1
set fixed(load_fingers)     2
set fixed(sink_fingers)     2
set fixed(bias_fingers)     2
set fixed(bias_units)       1

set search(parts)           2
set search(slack)           0.01
set search(window)          0.03
set search(kept)            200
set search(tie)             0.005
