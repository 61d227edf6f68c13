* Capacitor-array bench: C_s, C_H, share ratio and plate parasitics
.lib cornerCAP.lib cap_typ
.include ../build/tiles/cap_array_11x11.spice
.include ../build/tiles/cap_array_5x6.spice

* ---------------------------------------------------------------- arrays ---
* Every plate has its own source, so that the currents of the grounded
* plates give the capacitances between them
vs      s      0  dc 0 ac 0
vh      h      0  dc 0 ac 0
vb      b      0  dc 0 ac 0
xarray  s h b 0  cap_array_11x11

vs_5x6  s_5x6  0  dc 0 ac 0
vh_5x6  h_5x6  0  dc 0 ac 0
vb_5x6  b_5x6  0  dc 0 ac 0
xsmall  s_5x6 h_5x6 b_5x6 0  cap_array_5x6

* kit unit from the corner's area density and the model's 40 aF/um of edge
vunit   unit   0  dc 0 ac {cap_carea * 36 + 40e-18 * 24}

.control
set num_threads=1
* S and H are driven in quadrature, so that one run separates the plates'
* currents: each capacitor's current is 90 degrees from the voltage across
* it. BOT is driven alone in a second run. Both arrays run together.
alter @vs[acmag] = 1
alter @vs_5x6[acmag] = 1
alter @vh[acmag] = 1
alter @vh_5x6[acmag] = 1
alter @vh[acphase] = 90
alter @vh_5x6[acphase] = 90
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let unit_ff = real(v(unit)) * 1e15
echo unit_hand_ff = $&unit_ff

foreach size 1 2
  if $size = 1
    set tag = _11x11
    let units_s = 1
    let units_h = 80
    let current_s = vs#branch / omega
    let current_h = vh#branch / omega
    let current_b = vb#branch / omega
  else
    set tag = _5x6
    let units_s = 2
    let units_h = 10
    let current_s = vs_5x6#branch / omega
    let current_h = vh_5x6#branch / omega
    let current_b = vb_5x6#branch / omega
  end

  let total_s = -imag(current_s)
  let total_h = real(current_h)
  let coupling = -real(current_s)
  let c_s = imag(current_b)
  let c_h = -real(current_b)

* Plate ratio, and the step ratio with BOT on VSS, where the shield adds to
* each plate and the coupling counts with C_s
  let share = c_s / (c_s + c_h)
  let share_tied = total_s / (total_s - coupling + total_h - coupling)
  let hand_s = c_s * 1e15 / (units_s * unit_ff)
  let hand_h = c_h * 1e15 / (units_h * unit_ff)
  let c_s_ff = c_s * 1e15
  let c_h_ff = c_h * 1e15
  let coupling_ff = coupling * 1e15
  let s_shield_ff = (total_s - coupling - c_s) * 1e15
  let h_shield_ff = (total_h - coupling - c_h) * 1e15

  echo c_s_ff$tag = $&c_s_ff
  echo c_h_ff$tag = $&c_h_ff
  echo share_ratio$tag = $&share
  echo share_ratio_tied$tag = $&share_tied
  echo hand_ratio_s$tag = $&hand_s
  echo hand_ratio_h$tag = $&hand_h
  echo coupling_ff$tag = $&coupling_ff
  echo s_shield_ff$tag = $&s_shield_ff
  echo h_shield_ff$tag = $&h_shield_ff
end

* bottom plate to shield
alter @vs[acmag] = 0
alter @vs_5x6[acmag] = 0
alter @vh[acmag] = 0
alter @vh_5x6[acmag] = 0
alter @vb[acmag] = 1
alter @vb_5x6[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let b_shield_ff = (-imag(vb#branch) - imag(vs#branch) - imag(vh#branch)) / omega * 1e15
let b_shield_ff_5x6 = (-imag(vb_5x6#branch) - imag(vs_5x6#branch) - imag(vh_5x6#branch)) / omega * 1e15
echo bot_shield_ff_11x11 = $&b_shield_ff
echo bot_shield_ff_5x6 = $&b_shield_ff_5x6
.endc

.end
