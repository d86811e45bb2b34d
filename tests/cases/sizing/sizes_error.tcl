# sizes file whose Tcl stops on its second line
set pair_w          7.5
set pair_l          [expr {1 +}]
