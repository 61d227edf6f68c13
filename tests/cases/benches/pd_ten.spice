* ============================================================================
* pd_ten.spice  Stand-in flop resolved at ten nanoseconds
* ============================================================================

* Stand-in flop that decides 10 ns either side of its offset but not 3 ns;
* otherwise as pd_sharp.spice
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
BQ    QT   VSS  v = v(VDD) / (1 + exp(-(v(S) - v(VDD) / 2) / 100u))
BR    VSS  Q    i = (v(QT) - v(Q)) / (v(QT) > v(Q) ? 1e6 : 1e7)
CQ    Q    VSS  1p
.model track sw vt=0 vh=0 ron=1k roff=1e16
.ends pd_flop
