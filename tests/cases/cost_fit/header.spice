* ============================================================================
* header.spice  Corner header of the stand-in runs, as sign-off writes it
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=0.4
