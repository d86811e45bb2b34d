# sizes without tail_units
set pair_w          7.5
set pair_l          1
set pair_units      12
set pair_fingers    1
set load_w          4
set load_l          2
set load_units      3
set load_fingers    2
set mirror_units    4
set sink_w          2
set sink_l          3
set sink_units      1
set sink_fingers    2
set bias_w          2
set bias_l          2
set bias_units      1
set bias_fingers    2
