* FAGLO trim DAC unit

.subckt faglo_dac_unit d g vss fingers=1

* Four 0.3u/10u in series
* One 0.3u/10u device at 31 nA shows about 5.8 % current mismatch, the stack of four about 1.7 %.
* Parallel units are fingers of one stack, so each finger keeps the 0.3u width and the kit
* scales the threshold and mobility mismatch by the whole area. Its 3 nm width term is drawn once
* a device, so the DNL spread comes out 15 to 25 % lower than with separate stacks. A multiplier
* m would copy one 0.3u width draw into every unit and double the spread of a 32-unit bit. The
* junctions stay those of separate unit stacks.
XM1 d g s1 vss sg13_hv_nmos w={fingers*0.3u} l=10u ng={fingers}
+ as={fingers*0.102p} ad={fingers*0.102p} ps={fingers*1.28u} pd={fingers*1.28u}
XM2 s1 g s2 vss sg13_hv_nmos w={fingers*0.3u} l=10u ng={fingers}
+ as={fingers*0.102p} ad={fingers*0.102p} ps={fingers*1.28u} pd={fingers*1.28u}
XM3 s2 g s3 vss sg13_hv_nmos w={fingers*0.3u} l=10u ng={fingers}
+ as={fingers*0.102p} ad={fingers*0.102p} ps={fingers*1.28u} pd={fingers*1.28u}
XM4 s3 g vss vss sg13_hv_nmos w={fingers*0.3u} l=10u ng={fingers}
+ as={fingers*0.102p} ad={fingers*0.102p} ps={fingers*1.28u} pd={fingers*1.28u}

.ends faglo_dac_unit
