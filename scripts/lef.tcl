# ----------------------------------------------------------------------------
# lef.tcl  Abstract view of aartil_ota for the level above
# ----------------------------------------------------------------------------
# Run through scripts/magic_batch.tcl from the project's root, after the
# layout. Pins are the labelled met3 trunks; everything else is obstruction.

set root [pwd]
file mkdir [file join $root build views]
cd [file join $root build layout]
load aartil_ota
lef write [file join $root build views aartil_ota.lef] -hide
cd $root
