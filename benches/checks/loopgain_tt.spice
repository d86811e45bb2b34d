* loop-probe comparison of aartil_ota at tt
* ----------------------------------------------------------------------------
* loopgain_tt.spice  Loop-probe comparison at tt
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3 cload=2p vcm=1.65
.include ../../build/netlist/aartil_ota.spice
.include loopgain_ota_body.spice
.end
