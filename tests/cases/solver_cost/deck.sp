* ============================================================================
* deck.sp  Stand-in deck with the tile bench's solver options
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.option seed=1
.option reltol=1e-4 trtol=1
+ klu
.param vdd = 0.4
.end
