* ============================================================================
* tile_standin.spice  Behavioural VCDL pair with known delays and gains
* ============================================================================

* Each path is a 1 F ramp that a current of 1 / (D exp(V / VG)) charges
* while LAUNCH is high, so that it reaches 1 V exactly D exp(V / VG) after
* LAUNCH crosses half the supply; the end rises as the ramp crosses 1 V,
* through a 10 ns RC that the solver must resolve (about 10 ns more on
* each path with the bench's loads).
* The balance point is VG2 (ln(D1 / D2) + VED / VG1), the gain of a line
* over the bench's 3 mV step 100 (exp(3 mV / VG) - 1) / 3 %/mV. Either
* input slows its path by at most ATOP in ln(delay), its authority.
* Each branch draws IB from VDD, scaled down by exp(-x / Q) where x is the
* ln(delay) that its input adds (times CUT for the VCDL2 branch), so that
* the delay follows the branch current to the power Q; the VCDL1 branch
* is off with VED above half the rail. RG leaks from VDD into VCAL.
.subckt tile_standin LAUNCH END1 END2 VED VCAL VDD VSS d1=12u d2=10u vg1=60m vg2=60m atop=1
+ q=1 cut=1 ib=100n rg=1e15
B1  VSS R1  i = v(LAUNCH) > v(VDD) / 2 ? 1 / ({d1} * exp(min(v(VED) / {vg1}, {atop}))) : -v(R1) * 1e7
C1  R1  VSS 1
B2  VSS R2  i = v(LAUNCH) > v(VDD) / 2 ? 1 / ({d2} * exp(min(v(VCAL) / {vg2}, {atop}))) : -v(R2) * 1e7
C2  R2  VSS 1
BI1 VDD VSS i = v(VED) > v(VDD) / 2 ? 0 : {ib} * exp(-v(VED) / {vg1} / {q})
BI2 VDD VSS i = {ib} * exp(-min(v(VCAL) / {vg2}, {atop}) * {cut} / {q})
RG  VDD VCAL {rg}
BE1 E1  VSS v = v(VDD) / 2 * (1 + tanh((v(R1) - 1) * 50))
RE1 E1  END1 10k
CE1 END1 VSS 1p
BE2 E2  VSS v = v(VDD) / 2 * (1 + tanh((v(R2) - 1) * 50))
RE2 E2  END2 10k
CE2 END2 VSS 1p
.ends tile_standin
