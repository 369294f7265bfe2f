* gt_mix: hand-written CDL in the project's form (M/R-prefixed, W summed over
* fingers) matching gt_mix_ext.spice (tests/gates.test).
.SUBCKT gt_mix D G S B R
MM1 D G S B sg13_lv_nmos W=2u L=0.13u ng=2
RR1 D R B rppd w=0.5u l=2.3u b=0
.ENDS gt_mix
