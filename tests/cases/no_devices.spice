* Netlist with no devices

.subckt no_devices a b
.ends no_devices
