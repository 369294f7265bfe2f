* Self-made test input for tests/sim.test: wsd_scl_latch with the tracking
* pair's drains on VDD, so D never reaches Q and Q/QN keep their start-up
* state. latch_sim.tcl must fail on the missing clock-to-Q measure.
.SUBCKT wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS
RRL1 VDD QN VSS rppd w=0.5u l=2.3u b=0
RRL2 VDD Q VSS rppd w=0.5u l=2.3u b=0
MMD1 VDD D NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
MMD2 VDD DN NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
MML1 QN Q NLAT VSS sg13_lv_nmos W=2u L=0.13u ng=1
MML2 Q QN NLAT VSS sg13_lv_nmos W=2u L=0.13u ng=1
MMC1 NTRK CK NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
MMC2 NLAT CKN NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
MMT NTAIL VBIAS VSS VSS sg13_lv_nmos W=16u L=0.5u ng=2
.ENDS wsd_scl_latch
