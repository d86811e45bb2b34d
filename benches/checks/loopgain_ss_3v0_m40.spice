* loop-probe comparison of aartil_ota at ss_3v0_m40
* ----------------------------------------------------------------------------
* loopgain_ss_3v0_m40.spice  Loop-probe comparison at ss_3v0_m40
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=3.0 cload=2p vcm=1.65
.include ../../build/netlist/aartil_ota.spice
.include loopgain_ota_body.spice
.end
