* Rectifier device probe: zero-bias conductance per femtofarad against length
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt

.param len = 1u

* Every candidate is a diode of 2 um width from anode A to cathode K. A
* body-tied NMOS needs an isolated well, whose junctions load its anode.
.subckt plain A K
xd  A A K 0 sg13_lv_nmos w=2u l={len}
.ends plain

.subckt body_tied A K
xd  A A K A sg13_lv_nmos w=2u l={len}
xw  A well 0 isolbox l=4u w=4u
vw  well 0 0.4
.ends body_tied

.subckt pmos_tied A K
xd  K K A K sg13_lv_pmos w=2u l={len}
.ends pmos_tied

* One copy driven at the anode gives the conductance and the anode's
* capacitance, one driven at the cathode gives the cathode's. A ladder
* node carries one of each.
vpa   pa   0  dc 0 ac 1
vpk   pk   0  0
xpa   pa   pk   plain
vpb   pb   0  0
vpc   pc   0  dc 0 ac 1
xpb   pb   pc   plain

vta   ta   0  dc 0 ac 1
vtk   tk   0  0
xta   ta   tk   body_tied
vtb   tb   0  0
vtc   tc   0  dc 0 ac 1
xtb   tb   tc   body_tied

vma   ma   0  dc 0 ac 1
vmk   mk   0  0
xma   ma   mk   pmos_tied
vmb   mb   0  0
vmc   mc   0  dc 0 ac 1
xmb   mb   mc   pmos_tied

.control
set num_threads=1
echo "length    g/C in nS/fF: nmos, body-tied nmos, body-tied pmos"
foreach length 0.13u 0.5u 0.7u 1u 1.5u 2u
  alterparam len = $length
  reset
  ac lin 1 1k 1k
  let omega = 2 * pi * 1k
  let plain = real(i(vpk)) / (-imag(i(vpa)) - imag(i(vpc))) * omega * 1e-6
  let tied = real(i(vtk)) / (-imag(i(vta)) - imag(i(vtc))) * omega * 1e-6
  let pmos = real(i(vmk)) / (-imag(i(vma)) - imag(i(vmc))) * omega * 1e-6
  echo "$length  $&plain  $&tied  $&pmos"
end
.endc

.end
