ILLA pair and tail units, gate and drain capacitance, Wave and enclosed-gate
vdd vdd 0 {vdd}

* bias of every unit: drain 0.5 V, gate 0.5 V, source and bulk at 0
vd d 0 dc 0.5 ac 0
vg g 0 dc 0.5 ac 0
vss s 0 0
xwp dwp gwp s s wave_pair_unit
xwt dwt gwt s s wave_tail_unit
xep dep gep s s elt_pair_unit
xet det get s s elt_tail_unit
vgwp g gwp 0
vgwt g gwt 0
vgep g gep 0
vget g get 0
vdwp d dwp 0
vdwt d dwt 0
vdep d dep 0
vdet d det 0

.control
* gate capacitance: the gate driven, the drain held
alter vg ac = 1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cgg_wave_pair = imag(i(vgwp))/w*1e15
let cgg_wave_tail = imag(i(vgwt))/w*1e15
let cgg_elt_pair = imag(i(vgep))/w*1e15
let cgg_elt_tail = imag(i(vget))/w*1e15
echo "cgg_wave_pair_ff = $&cgg_wave_pair"
echo "cgg_wave_tail_ff = $&cgg_wave_tail"
echo "cgg_elt_pair_ff = $&cgg_elt_pair"
echo "cgg_elt_tail_ff = $&cgg_elt_tail"

* drain capacitance: the drain driven, the gate held
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cdd_wave_pair = imag(i(vdwp))/w*1e15
let cdd_wave_tail = imag(i(vdwt))/w*1e15
let cdd_elt_pair = imag(i(vdep))/w*1e15
let cdd_elt_tail = imag(i(vdet))/w*1e15
echo "cdd_wave_pair_ff = $&cdd_wave_pair"
echo "cdd_wave_tail_ff = $&cdd_wave_tail"
echo "cdd_elt_pair_ff = $&cdd_elt_pair"
echo "cdd_elt_tail_ff = $&cdd_elt_tail"
.endc
.end
