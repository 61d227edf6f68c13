* ============================================================================
* pd_sharp_slow_rise.spice  Stand-in flop whose output rises slowly
* ============================================================================

* Stand-in flop: D seen 500 ns late, sampled on the rising clock by two
* ideal track-and-hold stages, Q rising in 10 us and falling in 1 us
.subckt pd_flop D CK Q VDD VSS
TD    D    VSS  DL   VSS  z0=1k td=500n
RD    DL   VSS  1k
BOPEN OPEN VSS  v = v(VDD) / 2 - v(CK)
BSHUT SHUT VSS  v = v(CK) - v(VDD) / 2
SM    DL   M    OPEN VSS  track
CM    M    VSS  1p
EM    MB   VSS  M    VSS  1
SS    MB   S    SHUT VSS  track
CS    S    VSS  1p
BQ    QT   VSS  v = v(VDD) / (1 + exp(-(v(S) - v(VDD) / 2) / 20u))
BR    VSS  Q    i = (v(QT) - v(Q)) / (v(QT) > v(Q) ? 1e7 : 1e6)
CQ    Q    VSS  1p
.model track sw vt=0 vh=0 ron=1k roff=1e16
.ends pd_flop
