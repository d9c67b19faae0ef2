* corners bench: saturation drive of the core devices and of omber12t__inv_1

* Gate and drain sit at a fixed 1.8 V, not the corner's supply, so that the figures move with
* process and temperature alone. Every device is 1 um wide, so its current in uA is also uA/um.
Vbias bias 0 1.8

* drain sources, one for each device
Vnfet nfet_d bias 0
Vnfet_lvt nfet_lvt_d bias 0
Vpfet pfet_d 0 0
Vpfet_hvt pfet_hvt_d 0 0

Xnfet nfet_d bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xnfet_lvt nfet_lvt_d bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xpfet pfet_d 0 bias bias sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xpfet_hvt pfet_hvt_d 0 bias bias sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* omber12t__inv_1 at the same bias, output held at the far rail
Vinv_fall inv_fall_y bias 0
Vinv_rise inv_rise_y 0 0
Xinv_fall bias inv_fall_y bias 0 omber12t__inv_1
Xinv_rise 0 inv_rise_y bias 0 omber12t__inv_1

.control
set num_threads=1
op

* currents in uA, all positive
let nfet_01v8_drive = -i(vnfet) / 1e-6
let nfet_01v8_lvt_drive = -i(vnfet_lvt) / 1e-6
let pfet_01v8_drive = i(vpfet) / 1e-6
let pfet_01v8_hvt_drive = i(vpfet_hvt) / 1e-6
let inv_1_fall_current = -i(vinv_fall) / 1e-6
let inv_1_rise_current = i(vinv_rise) / 1e-6
let n_to_p_ratio = nfet_01v8_drive / pfet_01v8_drive

echo "nfet_01v8_drive = $&nfet_01v8_drive"
echo "nfet_01v8_lvt_drive = $&nfet_01v8_lvt_drive"
echo "pfet_01v8_drive = $&pfet_01v8_drive"
echo "pfet_01v8_hvt_drive = $&pfet_01v8_hvt_drive"
echo "inv_1_fall_current = $&inv_1_fall_current"
echo "inv_1_rise_current = $&inv_1_rise_current"
echo "n_to_p_ratio = $&n_to_p_ratio"
.endc

.end
