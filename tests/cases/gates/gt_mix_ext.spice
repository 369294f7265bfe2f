* Hand-written netlist in the form Magic's `ext2spice lvs` writes for the kit
* (X-called devices, one device per finger, lower-case w/l): a 2-finger
* sg13_lv_nmos (1 um per finger) and an rppd 0.5 x 2.3 um (tests/gates.test).
.subckt gt_mix D G S B R
X0 D G S B sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 S G D B sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 D R B rppd l=2.3u w=0.5u
.ends
