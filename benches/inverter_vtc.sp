* inverter_vtc: switching threshold and noise margins of the inverter stages
* ----------------------------------------------------------------------------
* Definitions of "Digital VLSI Design, Lecture 4: The CMOS Inverter",
* sections Switching threshold and Noise margins: VM where Vout = Vin; the
* transfer curve taken as straight through VM with the gain g there, so
* VIH = VM - VM/g and VIL = VM + (VDD - VM)/g; NMH = VOH - VIH and
* NML = VIL - VOL. The figures without a suffix are the first stage of
* evs_clkbuf_taper, from A to its inner net N1. Those ending in _tg and
* _dynamic are the output inverters of evs_latch_tg and evs_latch_dynamic,
* held open (CK high) so that D reaches the gate through the on T-gate at
* DC. Each name is printed once.
* ----------------------------------------------------------------------------

xtaper in y vdd 0 evs_clkbuf_taper
xtg in vdd 0 out_tg vdd 0 evs_latch_tg
xdynamic in vdd 0 out_dynamic vdd 0 evs_latch_dynamic
vvdd vdd 0 {vdd}
vin in 0 0

.control
op
set supply = "$&v(vdd)"
dc vin 0 $supply 0.5m
let supply = $supply

* taper's first stage
let out = v(xtaper.n1)
meas dc vm find v(in) when v(xtaper.n1)=v(in)
let gain = deriv(out)
meas dc g find gain at=$&vm
let vih = vm - vm/g
let vil = vm + (supply - vm)/g
let nmh = out[0] - vih
let nml = vil - out[length(out) - 1]
let vm_ratio = vm/supply
let nm_ratio = (nmh + nml - abs(nmh - nml))/2/supply
print vil vih nmh nml vm_ratio nm_ratio

* latch output inverters
foreach stage tg dynamic
  let out = v(out_$stage)
  meas dc vm_$stage find v(in) when v(out_$stage)=v(in)
  let vm = vm_$stage
  let gain = deriv(out)
  meas dc g_$stage find gain at=$&vm
  let g = g_$stage
  let vih_$stage = vm - vm/g
  let vil_$stage = vm + (supply - vm)/g
  let nmh_$stage = out[0] - vih_$stage
  let nml_$stage = vil_$stage - out[length(out) - 1]
  let vm_ratio_$stage = vm/supply
  let nm_ratio_$stage = (nmh_$stage + nml_$stage - abs(nmh_$stage - nml_$stage))/2/supply
  print vil_$stage vih_$stage nmh_$stage nml_$stage vm_ratio_$stage nm_ratio_$stage
end
quit
.endc
.end
