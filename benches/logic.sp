* Logic bench: counting period, compare, step state, current and cost of the loop logic
.lib cornerMOSlv.lib mos_tt
.include ../build/tiles/socl_logic.spice

.option klu reltol=1e-4 trtol=1 method=gear

.param vdd     = 0.4
.param period  = 500u
.param edge    = 10n
.param periods = 2

* ---------------------------------------------------------------- stimuli ---
* The clock rises at an eighth of a period and is sampled by the logic
* when it falls, at five eighths, so sample k is taken at (k + 5/8)
* periods. PD_O changes a quarter period after each rising edge, where the
* phase detector would have resolved. No edge lies on a multiple of a
* quarter period, where the waveforms are sampled for the switching count.
vsup   vdd     0  {vdd}
vclk   clk     0  pulse(0 {vdd} {period / 8} {edge} {edge} {period / 2 - edge} {period} {32 * periods + 2})
vrst   rst_n   0  pwl(0 0 {period / 20} 0 {period / 20 + edge} {vdd})
vcal   cal_en  0  {vdd}

* Counts in periods 1 to 6: 2 with the second in the last clock, 1 in the
* last clock with another in the next period's first clock, 3 with the
* first in the first clock, 0, 32, and 0
vpd    pd_o    0  pwl(0 0
+                     {5.375 * period}   0      {5.375 * period + edge}   {vdd}
+                     {6.375 * period}   {vdd}  {6.375 * period + edge}   0
+                     {31.375 * period}  0      {31.375 * period + edge}  {vdd}
+                     {32.375 * period}  {vdd}  {32.375 * period + edge}  0
+                     {63.375 * period}  0      {63.375 * period + edge}  {vdd}
+                     {65.375 * period}  {vdd}  {65.375 * period + edge}  0
+                     {70.375 * period}  0      {70.375 * period + edge}  {vdd}
+                     {71.375 * period}  {vdd}  {71.375 * period + edge}  0
+                     {80.375 * period}  0      {80.375 * period + edge}  {vdd}
+                     {81.375 * period}  {vdd}  {81.375 * period + edge}  0
+                     {128.375 * period} 0      {128.375 * period + edge} {vdd}
+                     {160.375 * period} {vdd}  {160.375 * period + edge} 0)

* ------------------------------------------------------------------- logic ---
xdut   clk pd_o cal_en rst_n co pre_up pre_dn share step1 step2 step3 step4 vdd 0  socl_logic

* ------------------------------------------------------ reference devices ---
* One NMOS and one PMOS of 1 um at mid-rail give the capacitance of a
* terminal per um of width for the switched charge of the post. Their own
* sources keep them off the supply current.
vref_mid  ref_mid  0  {vdd / 2}
vref_top  ref_top  0  {vdd}
xref_n    ref_mid ref_mid 0 0              sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_p    ref_mid ref_mid ref_top ref_top  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.csparam period  = {period}
.csparam periods = {periods}

.control
set num_threads=1

* -------------------------------------------------- terminal capacitance
op
let gate_n_ff = (@n.xref_n.nsg13_lv_nmos[cgg] + @n.xref_n.nsg13_lv_nmos[cgsol] + @n.xref_n.nsg13_lv_nmos[cgdol]) * 1e15
let drain_n_ff = (@n.xref_n.nsg13_lv_nmos[cjd] + @n.xref_n.nsg13_lv_nmos[cgdol]) * 1e15
let source_n_ff = (@n.xref_n.nsg13_lv_nmos[cjs] + @n.xref_n.nsg13_lv_nmos[cgsol]) * 1e15
let gate_p_ff = (@n.xref_p.nsg13_lv_pmos[cgg] + @n.xref_p.nsg13_lv_pmos[cgsol] + @n.xref_p.nsg13_lv_pmos[cgdol]) * 1e15
let drain_p_ff = (@n.xref_p.nsg13_lv_pmos[cjd] + @n.xref_p.nsg13_lv_pmos[cgdol]) * 1e15
let source_p_ff = (@n.xref_p.nsg13_lv_pmos[cjs] + @n.xref_p.nsg13_lv_pmos[cgsol]) * 1e15
echo ref_gate_n_ff = $&gate_n_ff
echo ref_drain_n_ff = $&drain_n_ff
echo ref_source_n_ff = $&source_n_ff
echo ref_gate_p_ff = $&gate_p_ff
echo ref_drain_p_ff = $&drain_p_ff
echo ref_source_p_ff = $&source_p_ff

* Output step of a quarter period for the sampled waveforms. Without the
* 5 us step cap ngspice stopped at a later clock edge on a latch node of
* the flip-flops.
let t_out = period / 4
let t_end = (32 * periods + 8) * period
tran $&t_out $&t_end 0 5u
rusage trantime traniter accept equations
inventory
let clocks = 32 * periods + 8
echo logic_clocks = $&clocks

let supply = v(vdd)
let half = 0.5 * supply[0]
set half = $&half

* ------------------------------------------------------ CO and step state
* read a quarter period after each period's last sample
let p = 1
while p <= periods
  let t_read = (32 * p + 0.875) * period
  set t_read = $&t_read
  meas tran co_v find v(co) at=$t_read
  meas tran s1_v find v(step1) at=$t_read
  meas tran s2_v find v(step2) at=$t_read
  meas tran s3_v find v(step3) at=$t_read
  meas tran s4_v find v(step4) at=$t_read
  let co_level = co_v gt $half
  let units = 1 + (s1_v gt $half) + 2 * (s2_v gt $half) + 4 * (s3_v gt $half) + 8 * (s4_v gt $half)
  echo co_period_$&p = $&co_level
  echo step_units_$&p = $&units
  let p = p + 1
end

* ---------------------------------------------------------- counting period
meas tran t_co_high when v(co)=$half rise=1
meas tran t_co_low when v(co)=$half fall=1
let period_clocks = (t_co_low - t_co_high) / period
echo period_clocks = $&period_clocks

* --------------------------------------------------- precharge and share
* the first up share follows period 1, the first down share period 2
meas tran t_up_start when v(pre_up)=$half rise=1
meas tran t_up_end when v(pre_up)=$half fall=1
meas tran t_share_start when v(share)=$half rise=1
meas tran t_share_end when v(share)=$half fall=1
meas tran t_down_start when v(pre_dn)=$half rise=1
let up_clock = t_up_start / period - 32
let down_clock = t_down_start / period - 64
let precharge_us = (t_up_end - t_up_start) * 1e6
let gap_ns = (t_share_start - t_up_end) * 1e9
let share_us = (t_share_end - t_share_start) * 1e6
echo up_clock = $&up_clock
echo down_clock = $&down_clock
echo precharge_us = $&precharge_us
echo gap_ns = $&gap_ns
echo share_us = $&share_us

* --------------------------------------------------------------- currents
* period 2 with the up share that follows period 1, and the last two
* periods of the stopped clock
let t_end = (32 * periods + 8) * period
let t_from = 32.5 * period
let t_to = 64.5 * period
meas tran i_period avg i(vsup) from=$&t_from to=$&t_to
let t_still = t_end - 2 * period
meas tran i_still avg i(vsup) from=$&t_still to=$&t_end
let current_na = -i_period * 1e9
let leakage_na = -i_still * 1e9
echo current_na = $&current_na
echo leakage_na = $&leakage_na

* -------------------------------------------------------- switched nodes
* every node on the quarter-period grid, for the post's count of rising
* nodes in the same window
echo window_from_s = $&t_from
echo window_to_s = $&t_to
let supply_v = supply[0]
echo supply_v = $&supply_v
set wr_singlescale
set wr_vecnames
linearize
wrdata switching.txt all
.endc
.end
