* gt_nmos: test cell of the sign-off gate tests (tests/gates.test), written by
* hand to match gt_nmos_draw.tcl. CDL form as the kit's KLayout LVS reads it.
.SUBCKT gt_nmos D G S B
MM1 D G S B sg13_lv_nmos W=1u L=0.13u ng=1
.ENDS gt_nmos
