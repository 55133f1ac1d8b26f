* inverter_vtc: switching threshold and noise margins of the inverter stages
* ----------------------------------------------------------------------------
* Definitions of "Digital VLSI Design, Lecture 4: The CMOS Inverter",
* sections Switching threshold and Noise margins: VM where Vout = Vin; the
* transfer curve taken as straight through VM with the gain g there, so
* VIH = VM - VM/g and VIL = VM + (VDD - VM)/g; NMH = VOH - VIH and
* NML = VIL - VOL. The stages are the output inverters of evs_latch_tg and
* evs_latch_dynamic, held open (CK high) so that D reaches the gate through
* the on T-gate at DC.
* ----------------------------------------------------------------------------

xtg in vdd 0 out_tg vdd 0 evs_latch_tg
xdynamic in vdd 0 out_dynamic vdd 0 evs_latch_dynamic
vvdd vdd 0 {vdd}
vin in 0 0

.control
op
set supply = "$&v(vdd)"
dc vin 0 $supply 0.5m
let supply = $supply
foreach stage tg dynamic
  let out = v(out_$stage)
  meas dc vm find v(in) when v(out_$stage)=v(in)
  let gain = deriv(out)
  meas dc g find gain at=$&vm
  let voh = out[0]
  let vol = out[length(out) - 1]
  let vih = vm - vm/g
  let vil = vm + (supply - vm)/g
  let nmh = voh - vih
  let nml = vil - vol
  let vm_ratio = vm/supply
  let nm_ratio = (nmh + nml - abs(nmh - nml))/2/supply
  echo "stage $stage"
  print vm vil vih nmh nml g vm_ratio nm_ratio
end
quit
.endc
.end
