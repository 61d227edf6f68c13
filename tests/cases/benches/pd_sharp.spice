* ============================================================================
* pd_sharp.spice  Stand-in flop with a known offset
* ============================================================================

* Stand-in flop: D seen 500 ns late, sampled on the rising clock by two
* ideal track-and-hold stages, Q rising in 1 us and falling in 10 us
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
BR    VSS  Q    i = (v(QT) - v(Q)) / (v(QT) > v(Q) ? 1e6 : 1e7)
CQ    Q    VSS  1p
.model track sw vt=0 vh=0 ron=1k roff=1e16
.ends pd_flop
